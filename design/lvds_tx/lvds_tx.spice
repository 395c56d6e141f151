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
xmn1 OUTP gop nbot VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=20
xmn2 OUTN gon nbot VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=20

* pre-driver, rail to rail until the swing buffer is in
xmi1p d1 DIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=2
xmi1n d1 DIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1
xmi2p gon d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=8
xmi2n gon d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=5
xmi3p gop gon VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=8
xmi3n gop gon VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=25 l=0.5 nf=5
.ends
