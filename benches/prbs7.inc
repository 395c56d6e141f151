* PRBS7 (x^7 + x^6 + 1) source and bit checker in XSPICE digital models, for the eye benches

* seven-stage register from the all-ones seed; q7 is the bit sent
.subckt prbs7_lfsr dclk q7
a1 fb dclk null null q1 null prbs7_dff
a2 q1 dclk null null q2 null prbs7_dff
a3 q2 dclk null null q3 null prbs7_dff
a4 q3 dclk null null q4 null prbs7_dff
a5 q4 dclk null null q5 null prbs7_dff
a6 q5 dclk null null q6 null prbs7_dff
a7 q6 dclk null null q7 null prbs7_dff
afb [q7 q6] fb prbs7_xor
.model prbs7_dff d_dff(ic=1 clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model prbs7_xor d_xor(rise_delay=10p fall_delay=10p)
.ends

* eight-bit ripple counter of the rising edges of pulse, latched at the rising edge of read and
* brought out at 0 or 1 V. The latch keeps the counter's events off the analog nodes, where the
* ripple of a counter that drove its outputs while counting set breakpoints a few fs apart and
* stopped the transient (timestep too small).
.subckt prbs7_counter pulse read b0 b1 b2 b3 b4 b5 b6 b7
a0 one pulse null null q0 n0 prbs7_tff
a1 one n0 null null q1 n1 prbs7_tff
a2 one n1 null null q2 n2 prbs7_tff
a3 one n2 null null q3 n3 prbs7_tff
a4 one n3 null null q4 n4 prbs7_tff
a5 one n4 null null q5 n5 prbs7_tff
a6 one n5 null null q6 n6 prbs7_tff
a7 one n6 null null q7 n7 prbs7_tff
aone one prbs7_one
ah0 q0 read null null h0 null prbs7_hold
ah1 q1 read null null h1 null prbs7_hold
ah2 q2 read null null h2 null prbs7_hold
ah3 q3 read null null h3 null prbs7_hold
ah4 q4 read null null h4 null prbs7_hold
ah5 q5 read null null h5 null prbs7_hold
ah6 q6 read null null h6 null prbs7_hold
ah7 q7 read null null h7 null prbs7_hold
aout [h0 h1 h2 h3 h4 h5 h6 h7] [b0 b1 b2 b3 b4 b5 b6 b7] prbs7_level
.model prbs7_tff d_tff(ic=0 clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model prbs7_hold d_dff(ic=0 clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model prbs7_one d_pullup(load=1p)
.model prbs7_level dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
.ends

* the source: a new bit at every rising edge of the digital clock dclk, sent as 0 or vhigh
.subckt prbs7_source dclk out vhigh=3.3 edge=100p
xlfsr dclk bit prbs7_lfsr
aout [bit] [out] prbs7_drive
.model prbs7_drive dac_bridge(out_low=0 out_high={vhigh} out_undef={vhigh/2} t_rise={edge} t_fall={edge})
.ends

* the checker: the sign of outp - outn is sampled at each rising edge of the digital clock sclk
* after start (analog, 0 to 1 V) rises, and compared with a second register clocked by the same
* edges. The first edge taken samples bit 0, which the source sends before its own first edge, so
* the second register's bit is held one edge longer. A difference counts in the second half of the
* sclk period while window (analog, 0 to 1 V) is high. e0 to e7 give the errors and c0 to c7 the
* bits compared, in binary at 0 or 1 V from the fall of window on.
.subckt prbs7_check outp outn sclk start window e0 e1 e2 e3 e4 e5 e6 e7 c0 c1 c2 c3 c4 c5 c6 c7
bdiff diff 0 v=v(outp)-v(outn)
asign [diff] [sign] prbs7_sign
aopen [start window] [started open] prbs7_clock
agate [sclk started] clock prbs7_and
asample sign clock null null got null prbs7_sample
xref clock next prbs7_lfsr
ahold next clock null null want null prbs7_sample
adiff [got want] wrong prbs7_xor
alate clock late prbs7_not
aerr [wrong late open] counted prbs7_and
achk [late open] compared prbs7_and
ashut open shut prbs7_not
xerrors counted shut e0 e1 e2 e3 e4 e5 e6 e7 prbs7_counter
xcompared compared shut c0 c1 c2 c3 c4 c5 c6 c7 prbs7_counter
.model prbs7_sign adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model prbs7_clock adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model prbs7_sample d_dff(ic=1 clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model prbs7_xor d_xor(rise_delay=10p fall_delay=10p)
.model prbs7_not d_inverter(rise_delay=10p fall_delay=10p)
.model prbs7_and d_and(rise_delay=10p fall_delay=10p)
.ends
