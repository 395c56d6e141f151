* starting guess of the operating point for the dc and edges benches, included by each
* Without it Newton's method does not converge on the RC-extracted netlist, and ngspice falls back
* to gmin stepping, some 450 iterations of the whole matrix for every operating point. The values
* are those of the schematic at tt, 3.3 V (gp as its distance below VDD), and the logic nets follow
* din_level. A nodeset only sets where Newton starts: ngspice releases the nodes and solves again.
* Away from tt the guess often misses and ngspice still falls back to gmin stepping. The cmfb bench
* does not use it: with it, its post script failed at tt to find the integrator band below
* crossover (one run, not traced further).
.nodeset v(xdut.gp)={vdd-1.62} v(xdut.vb)=1.32 v(xdut.bx)=1.05
+ v(xdut.d2)={din_level*vdd} v(xdut.d2d)={din_level*vdd} v(xdut.e1)={din_level*vdd}
+ v(xdut.gnn)={din_level*vdd} v(xdut.nn)={din_level*vdd} v(xdut.pa)={din_level*vdd}
+ v(xdut.d1)={(1-din_level)*vdd} v(xdut.d1d)={(1-din_level)*vdd} v(xdut.e2)={(1-din_level)*vdd}
+ v(xdut.gnp)={(1-din_level)*vdd} v(xdut.na)={(1-din_level)*vdd} v(xdut.pn)={(1-din_level)*vdd}
+ v(xdut.x0)={(1-din_level)*vdd}
