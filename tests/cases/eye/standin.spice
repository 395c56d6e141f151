* ideal stand-in of lvds_tx for the checker tests
* din becomes +-1 V, and a matched lossless line halves and delays it, so the outputs cross zero
* 0.7 ns after din crosses vdd/2 and swing 160 mV about vref
.subckt lvds_tx vdd vss din vref outp outn
bdata source vss v=2*v(din,vss)/v(vdd,vss)-1
rsource source near 50
tline near vss far vss z0=50 td=0.7n
rend far vss 50
vflip flip vss 1
boutp outp vss v=v(vref,vss)+0.32*v(far,vss)*v(flip,vss)
boutn outn vss v=v(vref,vss)-0.32*v(far,vss)*v(flip,vss)

* supply load and sink node
rsupply vdd vss 1k
rtop vdd nbot 2.3k
rbottom nbot vss 1k

* the bench's nodeset names these inner nets of the transmitter, which ngspice needs to find
rgp gp vss 1meg
rvb vb vss 1meg
rbx bx vss 1meg
rd2 d2 vss 1meg
rd2d d2d vss 1meg
re1 e1 vss 1meg
rgnn gnn vss 1meg
rnn nn vss 1meg
rpa pa vss 1meg
rd1 d1 vss 1meg
rd1d d1d vss 1meg
re2 e2 vss 1meg
rgnp gnp vss 1meg
rna na vss 1meg
rpn pn vss 1meg
rx0 x0 vss 1meg
.ends
