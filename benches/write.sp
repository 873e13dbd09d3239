* write  bitline write trip of tcim_bitcell, both sides
* ----------------------------------------------------------------------
* write.sp  write trip of tcim_bitcell
* ----------------------------------------------------------------------
* One DC sweep of s from 0 to 3 writes both sides of the same instance.
* BL falls while Q holds 1 (0 to 1), returns to VDD (1 to 2), then BLB
* falls while QB holds 1 (2 to 3). The other bitline and WWL stay at VDD.
* trip_mv is the lower of the two bitline levels at which the cell flips.
* The bitlines go on to 0.4 V below ground, so that a cell too weak to be
* written from 0 V still gives a figure, a negative one.

.param vdd=1.2 under=0.4

Vdd  vdd 0 {vdd}
Vss  vss 0 0
xdut bl blb vdd vdd vss vdd vdd vdd vss tcim_bitcell

* Bitline drive
Vsweep s 0 0
Bbl  bl  0 v = vdd - (vdd + under) * (min(v(s), 1) - max(min(v(s), 2) - 1, 0))
Bblb blb 0 v = vdd - (vdd + under) * max(v(s) - 2, 0)

.nodeset v(xdut.q)={vdd} v(xdut.qb)=0

* KLU with a pivot threshold of 0.1. ngspice hands pivrel to KLU, and at
* its default KLU stops on the milliohm resistors of extracted netlists.
.option klu pivrel=0.1

.dc Vsweep 0 3 1m
.meas dc flip_q  when v(xdut.q)=v(xdut.qb) cross=1
.meas dc flip_qb when v(xdut.q)=v(xdut.qb) cross=2
.meas dc trip_q_mv  param='1000 * (vdd - (vdd + under) * flip_q)'
.meas dc trip_qb_mv param='1000 * (vdd - (vdd + under) * (flip_qb - 2))'
.meas dc trip_mv    param='min(trip_q_mv, trip_qb_mv)'

.end
