* disturb  storage-node excursion of tcim_bitcell during ternary reads
* ----------------------------------------------------------------------
* disturb.sp  read disturb of tcim_bitcell
* ----------------------------------------------------------------------
* Two cells of one row, weights +1 (xp) and -1 (xn), each on its own
* precharged RBL, read with the inputs -1, -0, +0 and +1 in turn. LP and
* LN follow the encoder table, parked at VDD between reads. delta_mv is
* the largest move of Q or QB away from its level before the first read.
* LP and LN ramp over 200 ps, the fastest edge that the row encoder may
* drive. A faster LP edge couples through the RP channel into Q: 50 ps
* moved Q by 83 mV at tt.

.param vdd=1.2 vmid=0.4 edge=50p ramp=200p cload=25f

Vdd  vdd 0 {vdd}
Vss  vss 0 0
xp vdd vdd rblp 0 rwl lp ln vdd vss tcim_bitcell
xn vdd vdd rbln 0 rwl lp ln vdd vss tcim_bitcell

* RBL precharge and load of a 16-row column
Xpcp rblp pchb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xpcn rbln pchb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Cp   rblp 0 {cload}
Cn   rbln 0 {cload}

* Read cycles of 5 ns from 1 ns: precharge off, LP and LN set, RWL high for 2.3 ns
Vpch pchb 0 pwl(0 0
+ 1n 0  {1n+edge} {vdd}  4.2n {vdd}  {4.2n+edge} 0
+ 6n 0  {6n+edge} {vdd}  9.2n {vdd}  {9.2n+edge} 0
+ 11n 0 {11n+edge} {vdd} 14.2n {vdd} {14.2n+edge} 0
+ 16n 0 {16n+edge} {vdd} 19.2n {vdd} {19.2n+edge} 0)
Vrwl rwl 0 pwl(0 0
+ 1.5n 0  {1.5n+edge} {vdd}  3.8n {vdd}  {3.8n+edge} 0
+ 6.5n 0  {6.5n+edge} {vdd}  8.8n {vdd}  {8.8n+edge} 0
+ 11.5n 0 {11.5n+edge} {vdd} 13.8n {vdd} {13.8n+edge} 0
+ 16.5n 0 {16.5n+edge} {vdd} 18.8n {vdd} {18.8n+edge} 0)
Vlp lp 0 pwl(0 {vdd}
+ 1.1n {vdd}  {1.1n+ramp} 0       4.0n 0       {4.0n+ramp} {vdd}
+ 6.1n {vdd}  {6.1n+ramp} {vmid}  9.0n {vmid}  {9.0n+ramp} {vdd}
+ 11.1n {vdd} {11.1n+ramp} {vmid} 14.0n {vmid} {14.0n+ramp} {vdd}
+ 16.1n {vdd} {16.1n+ramp} {vdd}  19.0n {vdd}  {19.0n+ramp} {vdd})
Vln ln 0 pwl(0 {vdd}
+ 1.1n {vdd}  {1.1n+ramp} {vdd}   4.0n {vdd}   {4.0n+ramp} {vdd}
+ 6.1n {vdd}  {6.1n+ramp} {vmid}  9.0n {vmid}  {9.0n+ramp} {vdd}
+ 11.1n {vdd} {11.1n+ramp} {vmid} 14.0n {vmid} {14.0n+ramp} {vdd}
+ 16.1n {vdd} {16.1n+ramp} 0      19.0n 0      {19.0n+ramp} {vdd})

.ic v(xp.q)={vdd} v(xp.qb)=0 v(xn.q)=0 v(xn.qb)={vdd}

* KLU with a pivot threshold of 0.1. ngspice hands pivrel to KLU, and at
* its default KLU stops on the milliohm resistors of extracted netlists.
.option klu pivrel=0.1
.tran 5p 21n

* Levels before the first read, then the largest move of each node
.meas tran qp0  find v(xp.q)  at=0.9n
.meas tran qbp0 find v(xp.qb) at=0.9n
.meas tran qn0  find v(xn.q)  at=0.9n
.meas tran qbn0 find v(xn.qb) at=0.9n
.meas tran qp_lo  min v(xp.q)  from=0.9n to=21n
.meas tran qp_hi  max v(xp.q)  from=0.9n to=21n
.meas tran qbp_lo min v(xp.qb) from=0.9n to=21n
.meas tran qbp_hi max v(xp.qb) from=0.9n to=21n
.meas tran qn_lo  min v(xn.q)  from=0.9n to=21n
.meas tran qn_hi  max v(xn.q)  from=0.9n to=21n
.meas tran qbn_lo min v(xn.qb) from=0.9n to=21n
.meas tran qbn_hi max v(xn.qb) from=0.9n to=21n
.meas tran plus_mv  param='1000 * max(max(qp0 - qp_lo, qp_hi - qp0), max(qbp0 - qbp_lo, qbp_hi - qbp0))'
.meas tran minus_mv param='1000 * max(max(qn0 - qn_lo, qn_hi - qn0), max(qbn0 - qbn_lo, qbn_hi - qbn0))'
.meas tran delta_mv param='max(plus_mv, minus_mv)'

* Read results, for a look at the products
.meas tran rblp_m1 find v(rblp) at=3.7n
.meas tran rbln_m1 find v(rbln) at=3.7n
.meas tran rblp_0  find v(rblp) at=8.7n
.meas tran rblp_p1 find v(rblp) at=18.7n
.meas tran rbln_p1 find v(rbln) at=18.7n

.end
