Eye benches
===========

The eye benches drive ``lvds_tx`` with PRBS7 into the load of the edges bench, 100 ohm across the outputs and 2 pF from each output to ground. ``benches/eye400.sp`` runs at 400 Mb/s and ``benches/eye600.sp`` at 600 Mb/s. Both include ``benches/eye.inc``, which holds the source, the sample clock, the window, the bit checker and the control section, and ``benches/prbs7.inc``, which holds their XSPICE digital models. After each run ``benches/eye_post.py`` reads the log and the raw file ``eye.raw`` and prints the figures.

.. list-table:: Deck parameters
   :header-rows: 1

   * - Parameter
     - eye400
     - eye600
     - Meaning
   * - bit
     - 2.5 ns
     - 1.6667 ns
     - bit period
   * - lead
     - 8
     - 8
     - bits sent before the first measured bit
   * - latency
     - 1.2 ns
     - 1.2 ns
     - delay from a source clock edge to the zero crossing of OUTP - OUTN
   * - step
     - 100 ps
     - 100 ps
     - largest time step of the transient

Source and timing
-----------------

The source is a seven-stage shift register with the feedback x^7 + x^6 + 1, started from the all-ones seed, whose last stage drives DIN between 0 and VDD with edges of 100 ps. The source and the checker are clocked by XSPICE digital oscillators (``d_osc``), because the edges of an analog clock each set two breakpoints of the transient and cost more than a third of its time points. Bit 0, a one, is sent from t = 0, and the transient starts from the operating point of that bit. Bit k is sent from the source clock edge at (k - 1/2) bit, and DIN crosses VDD/2 about 55 ps after that edge. OUTP - OUTN crosses into bit k at (k - 1/2) bit + latency, the nominal crossing, and holds it until (k + 1/2) bit + latency.

The measured bits are lead to lead + 126, one period of PRBS7, which holds 64 ones and 63 zeros. The lead bits before them are left out of every figure. The measured bits occupy two spans.

.. list-table::
   :header-rows: 1

   * - Span
     - From
     - To
   * - input
     - (lead - 1/2) bit
     - (lead + 126.5) bit
   * - output
     - (lead - 1/2) bit + latency
     - (lead + 126.5) bit + latency

The transient stops at (lead + 128) bit + latency.

Bit checker
-----------

The checker samples the sign of OUTP - OUTN at k bit + latency, half a bit after the nominal crossing into bit k, and compares it with bit k of a second PRBS7 register clocked by the sample clock. The sample clock is admitted a quarter bit before latency, so its first edge takes bit 0 and a latency written a whole bit late slips every comparison by one bit. A latency under a quarter bit would admit the clock before the transient starts, and the post script refuses it. A window admits the comparisons of the measured bits alone. Two 8-bit counters count the bits compared and the bits that differ. They are latched when the window closes and printed at the end of the run as levels of 0 or 1 V, least significant bit first. A run is valid only if exactly 127 bits were compared.

Figures
-------

OUTP - OUTN, the common mode and the sink node are read from ``eye.raw`` with linear interpolation between the simulator's time points.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Taken as
   * - idd
     - mA
     - mean of -i(vdd) over the input span, the trapezoidal integral over the time points divided by 127 bits
   * - eye_height
     - mV
     - greatest height of the folded eye over the phase, negative for a closed eye
   * - eye_width
     - ps
     - one bit less the spread of the crossing phases, 0 for a closed eye
   * - bit_errors
     - bits
     - count of the checker's error counter
   * - vos_pp
     - mV
     - peak to peak of (v(outp) + v(outn))/2 over the output span
   * - sink_vds_min
     - mV
     - least v(xdut.nbot), the drain of the sink MS, over the output span

The eye is folded at the bit period. Each measured bit k is sampled at (k - 1/2) bit + latency + p, for phases p from 0 to below one bit in steps of 1 ps. The value sent as bit k is read from v(din) at k bit, and a level above half the greatest v(din) is a one. At each phase the height is the least sample of the ones minus the greatest sample of the zeros, and eye_height is the greatest of these heights.

For eye_width every zero crossing of OUTP - OUTN inside the output span is taken, and its phase is its distance from the nearest nominal crossing, in [-bit/2, bit/2). eye_width is one bit less the difference between the latest and the earliest phase. With no crossing, or with eye_height of 0 or less, the eye is closed and eye_width is 0.

Refusals
--------

The post script prints nothing on its standard output, writes its reason on the standard error and exits with 1 when:

- the log is missing, or its ``eye``, ``counter e`` or ``counter c`` line is missing, printed twice or unreadable;
- the latency is under a quarter bit;
- a counter bit lies more than 0.1 V from both 0 and 1 V;
- the checker compared other than 127 bits, or counted more errors than that;
- the raw file named in the log is missing, cannot be read or lacks one of v(outp), v(outn), v(din), v(xdut.nbot) and i(vdd);
- a value is not finite, or time does not increase from point to point;
- the raw file starts after the input span or ends before the end of the output span;
- DIN crosses VDD/2 a quarter bit or more after a source clock edge, where the value of a bit would be read on an edge;
- DIN sends only ones or only zeros in the measured bits.

``make plot`` draws ``build/plots/eye400-tt.png`` from the eye400 run at tt of the last ``signoff run``, or of ``signoff sim`` where that has none, with the folding of the post script. It prints the raw file it read, and fails when neither run left a log and a raw file.
