* hold  butterfly of tcim_bitcell in hold, one storage node forced at a time
* ----------------------------------------------------------------------
* hold.sp  hold static noise margin of tcim_bitcell
* ----------------------------------------------------------------------
* Both transfer curves come from the one instance, so a mismatch sample
* keeps both of its inverters. A 1 mohm resistor ties the forcing source
* to its node and is altered to 1 Tohm while the other node is forced.
* alrit.measure turns the two curves of hold.txt into snm_mv.

.param vdd=1.2

* Supplies and hold bias (lines parked, word lines low)
Vdd  vdd 0 {vdd}
Vss  vss 0 0
xdut vdd vdd vdd vss vss vdd vdd vdd vss tcim_bitcell

* Forcing of QB (curve of PU1 and PD1), then of Q (curve of PU2 and PD2)
Vsweep s  0 0
Eqb    fqb 0 s 0 {vdd}
Eq     fq  0 s 0 {vdd}
Rqb    fqb xdut.qb 1e-3
Rq     fq  xdut.q  1e12

* KLU with a pivot threshold of 0.1. ngspice hands pivrel to KLU, and at
* its default KLU stops on the milliohm resistors of extracted netlists.
.option klu pivrel=0.1

.control
dc Vsweep 0 1 2m
let forced_qb = v(xdut.qb)
let out_q = v(xdut.q)
alter Rqb 1e12
alter Rq 1e-3
dc Vsweep 0 1 2m
let forced_q = v(xdut.q)
let out_qb = v(xdut.qb)
wrdata hold.txt dc1.forced_qb dc1.out_q forced_q out_qb
.endc

.end
