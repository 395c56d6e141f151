* lvds_tx schematic, hand-written; its instance lines are the size table that the layout writer reads
.subckt lvds_tx VDD VSS DIN VREF OUTP OUTN

* bias for both amplifier tails, fed by a resistor from VDD
xrb1 VDD rb1 VSS sky130_fd_pr__res_high_po_0p35 l=30
xrb2 rb1 rb2 VSS sky130_fd_pr__res_high_po_0p35 l=30
xrb3 rb2 rb3 VSS sky130_fd_pr__res_high_po_0p35 l=30
xrb4 rb3 nbias VSS sky130_fd_pr__res_high_po_0p35 l=30
xmnb nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=20

* reference amplifier
xmrt rtail nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1
xmr1 rd1 rtop rtail VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=4
xmr2 gp VREF rtail VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=4
xmr3 rd1 rd1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 nf=1
xmr4 gp rd1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 nf=1
xcr VDD gp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 nf=4

* pass device, reference resistor and copy into the sink diode
xmpr rtop gp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=5 nf=8
xmpc nd gp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=5 nf=8
xrr1 rtop rr1 VSS sky130_fd_pr__res_high_po_2p85 l=26.2
xrr2 rr1 rr2 VSS sky130_fd_pr__res_high_po_2p85 l=26.2
xrr3 rr2 rr3 VSS sky130_fd_pr__res_high_po_2p85 l=26.2
xrr4 rr3 rr4 VSS sky130_fd_pr__res_high_po_2p85 l=26.2
xrr5 rr4 rr5 VSS sky130_fd_pr__res_high_po_2p85 l=26.2
xrr6 rr5 rr6 VSS sky130_fd_pr__res_high_po_2p85 l=26.2
xrr7 rr6 rr7 VSS sky130_fd_pr__res_high_po_2p85 l=26.2
xrr8 rr7 VSS VSS sky130_fd_pr__res_high_po_2p85 l=26.2

* sink
xmd nd nd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=6 nf=3
xms nbot nd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=960 l=6 nf=192

* common-mode sense resistors
xrsp1 OUTP sp1 VSS sky130_fd_pr__res_high_po_1p41 l=10
xrsp2 sp1 sp2 VSS sky130_fd_pr__res_high_po_1p41 l=10
xrsp3 sp2 sp3 VSS sky130_fd_pr__res_high_po_1p41 l=10
xrsp4 sp3 vcm VSS sky130_fd_pr__res_high_po_1p41 l=10
xrsn1 OUTN sn1 VSS sky130_fd_pr__res_high_po_1p41 l=10
xrsn2 sn1 sn2 VSS sky130_fd_pr__res_high_po_1p41 l=10
xrsn3 sn2 sn3 VSS sky130_fd_pr__res_high_po_1p41 l=10
xrsn4 sn3 vcm VSS sky130_fd_pr__res_high_po_1p41 l=10

* common-mode amplifier and compensation on the current-source gate
xmct ctail nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1
xma1 cd1 vcm ctail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
xma2 mcg VREF ctail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
xma3 cd1 cd1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 nf=1
xma4 mcg cd1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 nf=1
xcc VDD mcg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=20 nf=16

* bridge, with the current-source drains joined above both switches
xmc1 ptop mcg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=20
xmc2 ptop mcg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=20
xmp1 OUTP gop ptop VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=20
xmp2 OUTN gon ptop VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=20
xmn1 OUTP gnp nbot VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=20
xmn2 OUTN gnn nbot VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=20

* reservoir on the joined drains, which holds the source current through the switch overlap
xcp VSS ptop VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=10 nf=48

* swing buffer, holding the on level of the PMOS switches at a quarter of VREF
xmbn pbias nd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=6 nf=2
xmbp pbias pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=2
xmbt btail pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1.5 nf=1
xmb1 bd1 rr6 btail VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=4
xmb2 vb von btail VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=4
xmb3 bd1 bd1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
xmb4 vb bd1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
xcv VSS vb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=5 nf=8

* output stage of the buffer, a flipped follower that sinks the charge of every switch turn-on
xmfb bx pbias VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 nf=20
xmf1 bx vb von VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=16
xmf2 von bx VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=8
xcb VDD von VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=120 l=10 nf=24

* pre-driver input; the pass gate stands in for an inverter delay, so DIN and its complement arrive together
xmi1p x0 DIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2
xmi1n x0 DIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1
xmi2p d2 x0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2
xmi2n d2 x0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1
xmt1p d1 VSS x0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1
xmt1n d1 VDD x0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1

* delay chains that set the switch overlap
xmy1p e1 d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2
xmy1n e1 d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1
xmy2p d1d e1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2
xmy2n d1d e1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1
xmy3p e2 d2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2
xmy3n e2 d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1
xmy4p d2d e2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2
xmy4n d2d e2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1

* overlap gates: a switch turns on at the DIN edge and off at the delayed edge
xmg1p pa d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2
xmg2p pa d1d VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2
xmg1n pa d1 pax VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2
xmg2n pax d1d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2
xmg3p na d2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2
xmg4p na d2d VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2
xmg3n na d2 nax VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2
xmg4n nax d2d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2
xmh1p pny d2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=4
xmh2p pn d2d pny VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=4
xmh1n pn d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1
xmh2n pn d2d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1
xmh3p nny d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=4
xmh4p nn d1d nny VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=4
xmh3n nn d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1
xmh4n nn d1d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1

* PMOS switch gates, between VDD and the buffered on level
xmw1p gop pa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=4
xmw1n gop pa von VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=4
xmw2p gon na VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=4
xmw2n gon na von VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=4

* NMOS switch gates, rail to rail
xmv1p gnn pn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=6
xmv1n gnn pn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=3
xmv2p gnp nn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=6
xmv2n gnp nn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=3
.ends
