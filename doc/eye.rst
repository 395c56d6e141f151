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

For eye_width every zero crossing of OUTP - OUTN inside the output span is taken, and its phase is its time after the nominal crossing, modulo one bit. The phases are unwrapped to within half a bit of their circular mean, so that crossings that lie near half a bit from the nominal ones are not split. eye_width is one bit less the difference between the latest and the earliest phase. With no crossing, or with eye_height of 0 or less, the eye is closed and eye_width is 0.

Lead-in and time step
---------------------

The lead-in of 8 bits and the time step of at most 100 ps were chosen from single runs of eye400 on the extracted netlist at tt of the design of commit 61905d6, each with one parameter changed (``signoff sim signoff/lvds_tx.toml eye400 --corner tt``). These runs came before the sample clock was held until a quarter bit before latency, which changes no analog node. Against a full PRBS7 period of lead-in (127 bits) and against a step of at most 10 ps, the figures moved as below. The short lead-in reads vos_pp and sink_vds_min on the pessimistic side, and the longer step reads vos_pp 5% low.

.. list-table::
   :header-rows: 1

   * - Run
     - Time points
     - idd (mA)
     - eye_height (mV)
     - eye_width (ps)
     - vos_pp (mV)
     - sink_vds_min (mV)
   * - lead 8, step 100 ps (the benches)
     - 4062
     - 4.4687
     - 641.47
     - 2454.2
     - 57.75
     - 905.53
   * - lead 127, step 100 ps
     - 7635
     - 4.4666
     - 641.06
     - 2451.2
     - 51.57
     - 911.37
   * - lead 8, step 50 ps
     - 7115
     - 4.4622
     - 641.43
     - 2453.6
     - 60.63
     - 905.12
   * - lead 8, step 10 ps
     - 34337
     - 4.4599
     - 641.43
     - 2451.5
     - 60.87
     - 905.35

One run at 100 ps took about 115 s of one core and one at 50 ps about 170 s, so the longer step saves about a third of the benches' time in CI.

The checker's comparator is an adc_bridge on OUTP - OUTN, which sees a zero crossing only at a time point of the transient, up to one step late. It samples half a bit after the nominal crossing, so this matters only where the crossing moves by more than half a bit less one step.

Checks
------

``tests/test_eye_post.py`` runs the eye400 deck, checker and post script on an ideal stand-in of ``lvds_tx``, whose outputs follow DIN through a matched lossless line. The plain stand-in gives 0 errors in 127 compared bits. With OUTP and OUTN swapped it gives 127, with the outputs stuck high 63 and stuck low 64, with one measured bit inverted 1, and with the deck's latency a whole bit late 40 or more. A stand-in one bit slower than the deck's latency, which is the deck's latency a bit early, gives 64, one for each change of level in the period. The same file reads eyes of known height and width, written by small ngspice decks, back within 0.5 mV and 2 ps, and holds every refusal below with a case just past it. ``tests/test_eye_hand.py`` compares eye_height, idd and eye_width at tt on the schematic with hand calculations, and vos_pp and sink_vds_min with the data study (README, Figures). ``tests/test_rtl.py`` holds the first 127 bits of the XSPICE source, read from an ngspice raw file, bit by bit against the Icarus Verilog run of ``rtl/prbs7.v`` and a Python model of the register.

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
