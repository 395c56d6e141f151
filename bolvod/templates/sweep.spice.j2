* gm/ID sweep of {{ model }} at {{ corner }}, written by bolvod tables
.lib {{ library }} {{ section }}
.temp {{ temp }}
.option klu

vg g 0 0
vd d 0 0
vb b 0 0
{% for device in instances %}
{{ device.name }} d g 0 b {{ model }} w={{ width }} l={{ device.length }} nf=1
{% endfor %}

.control
set appendwrite
save v(g) v(d) v(b){% for device in instances %}{% for quantity in quantities %} @m.{{ device.name }}.m{{ model }}[{{ quantity }}]{% endfor %}{% endfor %}

foreach drain {{ drain | join(' ') }}
  alter vd dc = $drain
  dc vg {{ gate.start }} {{ gate.stop }} {{ gate.step }} vb {{ bulk.start }} {{ bulk.stop }} {{ bulk.step }}
  write {{ raw }}
  destroy all
end
quit
.endc
.end
