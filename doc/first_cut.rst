.. ----------------------------------------------------------------------
.. first_cut.rst  hand calculation of the first bitcell sizes
.. ----------------------------------------------------------------------

=========================
Bitcell first-cut sizes
=========================

1. Basis
========

The first sizes of tcim_bitcell in the committed sizes file were chosen by
the short calculation below and then checked by the cell benches. The
equations step of the sizing tool replaces this calculation.

The square-law parameters were read at tt and 27 C from two ngspice operating
points of each kit device, at a gate drive of 0.8 V and 1.2 V with 1.2 V across
the channel. They are listed in the table below.

=====================  ===========  ===========
Device                 Vt (V)       beta (uA/V2)
=====================  ===========  ===========
sg13_lv_nmos 0.30/0.13 0.398        363
sg13_lv_pmos 0.45/0.13 0.376        281
=====================  ===========  ===========

2. Latch
========

Reads never reach Q or QB through the access devices, so the pull-down ratio
of a 6T read is not needed, and PD and PG use the same 0.30/0.13 um device.
The latch inverters then have beta_n / beta_p = 1.29 and a switching
threshold of 0.60 V. The square-law butterfly of this pair gives a hold
margin of 494 mV, against the 220 mV limit and the 484 mV that the hold bench
found on the extracted cell at tt in the tcim_cell_full run.

PU was first drawn at 0.30 um. The read-disturb bench showed the storage node
with weight +1 pulled down by the RP channel when LP falls, and the pull-up
restores it, so PU was widened to 0.45 um. In runs of the disturb bench on
the schematic at ss and 125 C with 200 ps edges, made while sizing, this cut
the disturb from 67 mV to 49 mV. The cost was a lower write trip, still
267 mV at sf_cold after extraction in the tcim_cell_full run.

3. Write access
===============

The write trip needs PG to pull Q below the switching threshold of the other
inverter against PU. With PG in its linear region at the trip, the square-law
balance predicts a trip of about 75 mV, well below the 340 mV that the write
bench gave at tt on the extracted cell in the tcim_cell_full run. The square law overstates the
linear current of the short NMOS, so this estimate only bounds the trip
from below, and the sizes were set by the bench.

4. Read port
============

RP, RN and RS are sized by the equations step of alrit (``alrit firstcut``,
alrit/equations.py). Each device is modelled by an alpha-power saturation
current with channel-length modulation, joined to its linear-region
conductance by a tanh knee, with the threshold rise of a lifted source. The
fits come from short ngspice sweeps of one finger of the kit device at each
corner of the specification and are cached under build/fit. A 0 read is
integrated on C_RBL, which holds the select-device drains and wiring of 16
rows, the precharge drain and two comparator inputs (23 fF at ss_cold for
0.43 um devices), with the row line at VMID plus the allowed 20 mV rise.

Two conditions set the width. The nominal stack must bring RBL 50 mV below VH
within the nominal sense time of 1.2 ns, and a stack 4 sigma weak must do so
within the 2.5 ns sense time of the slow corner in the read-access split. The
weak stack is the point along the gradient of RBL at which the independent
threshold and drive deviations of RS and RP, taken from the kit's mismatch
card (3.9 mV um and 0.5 % um), add up to 4 sigma. At L = 0.13 um the nominal
condition at ss_cold is the binding one, and the equations give 0.43 um.

The committed devices are 0.50 um wide, the most that the cell row holds
above them is 0.53 um, and the remainder is kept for the row's own current,
which lifts LP and the VMID node in a read of a whole row. The tests hold the
committed widths at or above the equations' result, and compare the predicted
discharge of a nominal and of a 4 sigma weak stack with ngspice runs of the
same stacks (within 20 % of the swing).

5. Read-disturb edge
====================

A storage node couples through the gate of RP or RN to LP and LN. In the
disturb bench at tt on the extracted cell, run by hand with the ramp changed,
the storage node moved by 83 mV with 50 ps edges and by 33 mV with 200 ps.
The row encoder must therefore drive LP and LN with edges of 200 ps or
slower, and the disturb bench uses that ramp.

6. Row encoder
==============

The encoder passes each level to each line by one device: a PMOS to VDD and
NMOS devices to VMID and VSS. A read of a 0 with every cell of a row at +1
puts the whole row's current on LP, 130 uA at ss_cold by the equations for
17 cells at the start of the read, so the path from the VMID node to the far
cell must stay under 150 ohm to hold the rise of LP within 20 mV. The VMID
device has only 0.8 V of gate drive and a source lifted by VMID, so it is the
widest. The equations give the fingers of each level device at the worst
corner of the specification, after the row line (17 cells at 2 ohm, taken at
half its length for a current spread along it) and 10 ohm of encoder wiring.
They are listed in the table below with the committed sizes.

===========  ====================  ===================  =============
Device       Equations             Committed            Worst corner
===========  ====================  ===================  =============
VMID, NMOS   19 x 1.25 um          32 x 1.25 um         ss_cold
VSS, NMOS    6 x 1.25 um           12 x 1.25 um         fs_hot
VDD, PMOS    23 x 0.80 um          24 x 0.80 um         fs_hot
===========  ====================  ===================  =============

The VMID device was widened beyond the equations because the equations take
the rise at 20 mV, the limit itself, while the committed device keeps it near
12 mV. The VSS device keeps the width at which its ramp driver was tuned. The
tests compare the predicted resistance of the VMID device and the predicted
row current and LP rise with ngspice runs of the same devices and row.

Each level device turns on slowly and off quickly, so that LP and LN follow a
ramp and no two levels drive a line at once. The gates of the NMOS devices
are driven by inverters with a weak pull-up, and those of the PMOS devices by
OR-NAND gates whose series pull-down has 1.4 um channels. On a selection for
VMID the VMID gate GM must climb past VMID plus a threshold before its device
conducts, and a line left floating over that climb was lifted through the
gate overlap of the 40 um device, to 1.42 V at ss_cold on the first extracted
layout. The VDD devices are therefore released only when GM passes the
threshold of an inverter with a strong NMOS, which lies well under the VMID
devices' own at every corner, and on a release they start back at once.

The drivers were sized on the extracted encoder driving the extracted rows of
9 and 17 cells, since extraction slowed every ramp by a third to a half
against the schematic. In the tcim_cell run of ``signoff run`` on the
committed layout, the fastest edge is 246 ps (LP falling to VMID on the
9-cell row at ff_hot), and the slowest line settles within 10 mV of its level
1.70 ns after SEL at ss_cold, which the 2.0 ns from SEL to RWL of the benches
holds. The row-current bench at ss_cold gives a rise of LP at the far cell of
11.7 mV, against 11.5 mV from the equations for the same device and line
(12.8 mV with the 10 ohm budgeted for the encoder's wiring).

7. Comparators
==============

Each column has two StrongARM comparators clocked by SAE. The VH comparator
has an NMOS input pair and the VL comparator a PMOS pair. The VH comparator
is followed by a NAND pair and the VL comparator by a NOR pair, each set
straight from the output nodes. Each output node drives the device of the
stack next to the rail, whose gate load does not change with the state that
the pair holds. A NAND latch that took the output nodes on its stacked
inputs decided in favour of its state at 10 mV of overdrive on the
schematic, and the first layout therefore set a latch of weak inverters
through an inverter on each node, which the comparator repair replaced
because it finished a change through its weak side.

Each threshold is trimmed into the window between the two levels that it
separates, so its margin is half that window, and six sigma of offset must
stay inside half the margin. VH separates the +1 level at VDD from the
slowest 0 level at the nominal sense time, which the equations of the read
port put at 0.907 V at ss_cold (the truth bench found 0.906 V). VL separates
the -1 level at VSS from the 0 level, which settles at VMID at the fast
corners. The input pair is given half of the offset variance, and its least
area follows from the kit's mismatch card, 3.9 mV um for sg13_lv_nmos and
2.2 mV um for sg13_lv_pmos for one device, so that a pair has the square root
of two times more. The budgets are listed in the table below, as
``alrit firstcut`` prints them.

==========  ==========  ============  ===============  ==================
Comparator  Window      Sigma budget  Least W L        Committed pair
==========  ==========  ============  ===============  ==================
VH, NMOS    293 mV      12.2 mV       0.41 um2         3.20/0.13 um
VL, PMOS    400 mV      16.7 mV       0.07 um2         3.00/0.13 um
==========  ==========  ============  ===============  ==================

The rest of the comparator adds to the offset. A 10 mV rise of the threshold
of one device of each pair, applied by a gate source on the schematic at tt,
moved the offset of the ramp bench by the factors in the table below, to the
1.5 mV step of the ramp. The cross-coupled pair in series with the input pair
(M3 and M4) is hardly attenuated, because the input drains fall within about
40 ps of SAE and the latch takes over before the input pair has built much of
a difference. The latch pairs were therefore given longer channels than the
minimum, and the VL comparator a larger input pair than its budget asks for.

==========================  ====================  ====================
Pair                        VH comparator         VL comparator
==========================  ====================  ====================
Input, M1 and M2            0.9                   0.9
Series latch, M3 and M4     0.9                   0.9
Load latch, M5 and M6       0.3                   0.6
==========================  ====================  ====================

With the card's threshold term these factors give a sigma of 12.2 mV for the
VH comparator and 10.7 mV for the VL comparator. Over 16 samples on the
schematic at tt, run while sizing, the offset bench gave 11.4 mV and 15.3 mV.
The card's current-factor and geometry terms, which this count leaves out,
are the likely cause of the excess in the PMOS comparator, whose latch
devices are short. The first sizing, with a 2.0 um tail and latch devices of
0.13 um, gave 29 mV over 19 samples for the VH comparator. Its tail let the
input drains fall so fast that the latch decided almost alone, so the first
tails were small (0.40 um and 1.00 um). The comparator repair keeps the VH
tail at 1.0 um and widens its series latch pair to 3.0/0.20 um instead, and
the report Comparators gives its figures on the schematic and after
extraction.

The test of the offset bench raises the threshold of one input device by
20 mV on the schematic. The offset of that comparator follows within 3 mV,
with the sign of the input it belongs to, and the other comparator stays
within 3 mV of zero, as the input-referred scale of the bench requires. The
equations give no decision time yet.

8. Column rows
==============

The project's rows of the column periphery and the source of each limit are
listed in the table below. The short form runs each at its five corners on
the extracted cells, and the mismatch rows over 8 samples at tt. In the
tcim_cell run of commit 27058c8 the VL comparator's systematic offset, the
decision time and the kickback missed their rows, and the others were met.

=====================  ===========  ===================================================
Row                    Limit        Derivation
=====================  ===========  ===================================================
cmp_offset             12 mV        the VH comparator's sigma budget, left to the
                                    systematic offset at every corner
cmp_offset_high_mc     +-36 mV      mean and three sigma inside half of the six sigma
                                    budget of Section 7 (12.2 mV)
cmp_offset_low_mc      +-50 mV      the same for the VL comparator (16.7 mV)
cmp_decision           350 ps       comparator decision and latch at ss and -40 C in
                                    the read-access split (0.25 ns and 0.10 ns)
cmp_kickback           0.88 fC      17 decisions move the 1.2 pF threshold net of the
                                    threshold budget by less than half a 25 mV step
cmp_energy (stretch)   22 fJ        the 100 fJ stretch row per column, less 36 fJ of
                                    RBL recharge and 20 fJ of shared lines, for two
                                    comparators with their latches
column_decode          0 errors     every write and read of the column decoded right
column_margin          0 mV         RBL inside the window of its product at SAE
=====================  ===========  ===================================================

9. Thresholds and mid rail
==========================

VH and VL are taps of one string of 48 equal rppd units between a foot
switch and VDD, so each tap is a whole number of 25 mV steps at 1.2 V. VL
code k is tap 4 + k (0.100 V to 0.275 V), VH code k is tap 36 + k (0.900 V to
1.075 V), and the VMID set point is tap 16 (0.400 V). Code 4 of each gives
the specification's 1.00 V and 0.20 V. A string of 40 uA needs units of
625 ohm, 1.0 um by 2.15 um at 260 ohm per square with the two head
resistances.

The decoupling is sized first. `alrit firstcut` gives 5.70 pF for 17 times
the 4.19 fC of the extracted comparators on half a step. With the string at
40 uA, the VH code-0 tap has the largest Thevenin share, 36 x 12 / 48^2 of
the string's 30 kohm, so the time constant is 32 ns before the selector's
own resistance, and a full-range step settles to a tenth of a step in
136 ns. A 2 ns tap would need 641 uA. The wait is therefore lengthened, as
the plan allows where the settling rule would need a string of more than
about 40 uA, and the datasheet states it as the trim settling time.
Each threshold carries 17 units of 0.5 pF, more than the 5.70 pF, because
the kickback bench on the extracted ladder also sees the wiring between the
comparators and the capacitors (R-4 of the design review). With the
selectors' own resistance and the larger decoupling the settling time comes
to 227 to 265 ns after extraction (report "Thresholds and mid rail on their
extracted layouts"), and the wait is set to 300 ns.

The regulator is a PMOS-input OTA whose output current feeds a diode that
the NMOS sink mirrors fortyfold. The VMID capacitance is the dominant pole,
and the diode keeps the sink's gate a low-impedance node, so the second pole
stays above the loop's unity-gain frequency. The loop's transconductance is
that of the input pair times the mirror ratio. A steady row current then
lifts VMID by that current over the transconductance, which sets the tail
current and the ratio. A small PMOS pull-up keeps the sink conducting
between reads. The bias diode is fed through a string of rppd units, so
its current rises as the threshold falls at 125 C, where the pair's
transconductance would otherwise drop. VMID carries 40 PMOS units of
0.5 pF, three times the 6.5 pF floor of the plan, because in a zero read of
a whole row the lines' charge arrives with the read current before the
sense time (R-5).

The project's rows of the ladder and the regulator and the source of each
limit are listed in the table below.

=====================  ===========  ===================================================
Row                    Limit        Derivation
=====================  ===========  ===================================================
ladder_error           6.25 mV      a quarter step, so every code stays nearer its
                                    own ratio than its neighbours'
ladder_step            12.5 mV      half a step between neighbouring codes, so that an
                                    open branch or a short between taps is seen
ladder_current         47 uA        10 fJ per column at the 3 ns read cycle of a
                                    17-column row, half of the shared 20 fJ of the
                                    energy budget (Section 11.3)
trim_settle            300 ns       the trim settling time of the datasheet
threshold_kickback     12.5 mV      half a step (Section 3.5)
vmid_rise              20 mV        the VMID budget at the sense time (Section 3.3)
vmid_phase_margin      45 deg       the regulator's specified least phase margin
vmid_overshoot         25 %         about what a two-pole loop with 45 deg of phase
                                    margin gives on a step
vmid_regulation        20 mV        a steady 70 uA must stay inside the VMID budget
reference_wakeup       300 ns       the wake-up time of the datasheet, taken equal to
                                    the trim settling time
reference_standby      0.5 uA       the periphery's share of the standby budget
                                    (Section 11.2), at 27 C
=====================  ===========  ===================================================

10. Row periphery and control
=============================

The decoders, the sense enable and the control block are built of
sg13g2_stdcell gates, placed in rows of the 3.78 um cell height and routed on
Metal2 to Metal4 by the generator. Their gates and nets are given once, in
the block descriptions of the tool, and the netlist and the layout are both
written from them.

Each decoder predecodes its address into two groups of lines. For 3 bits the
low group is bit 0 and its complement and the high group the four products
of bits 1 and 2; for 4 bits each group takes two bits. The enable of the
word line is folded into the high group, so a row is one NAND2 of a low and
a high line and an inverter. WWL and RWL are driven by sg13g2_inv_4 and SEL
by sg13g2_inv_2. RWL is SEL gated by RWL_EN in a second NAND2, so the encoder
is selected before the read word line rises. The row loads for the decoder
bench come from an AC run at tt on the extracted row of 17 cells: 1.65 fF of
WWL and 0.96 fF of RWL per cell, and 10.3 fF for the SEL input of one
encoder.

The sense enable drives a dummy row of bitcells through the same NAND2 and
inverter as a decoder row, with the dummy's WWL, LP and LN at VSS, so that
each select device loads the line as in a read of -1. Code 0 senses the far
end of the dummy row directly. The other seven taps follow a chain of
sg13g2_dlygate4sd1_1 stages, each gated by the far end, so that the whole
chain clears within one stage when RWL_EN falls. TSAE is decoded statically
into one-hot selects, and the selected tap passes NAND2, NAND4 and NOR2
levels to an sg13g2_inv_8 that drives SAE. SAE carries 11.7 fF per column
(both comparators, from an AC run at tt on their extracted netlists) and
0.8 fF of wire.

The control block registers every input on the rising edge of CLK gated by
EN, and sets ACT, which starts the cycle. ACT with RE selects the encoder
(SEL_EN) and ends the precharge. RWL_EN follows after a chain of five
sg13g2_dlygate4sd3_1 stages, sized so that RWL rises after LP and LN have
settled within 10 mV of their level at ss_cold on the extracted row (the
edge bench gives 1.70 ns from SEL). The read counts as latched three
further stages after SAE, which covers the comparators' decision of
1.22 ns at ss_cold and 10 mV of overdrive. WWL_EN rises at that point when
RE is high, and after one stage from ACT (the write timer) when RE is low,
and falls after a pulse of two stages. The last phase of the cycle clears
ACT. Every chain is gated by its own input, so it clears within one stage,
and the precharge returns only once RWL_EN has fallen. The replica column's
write data (RDIN) is the inverse of the registered WADDR[0].

The TVH and TVL decoders sit in tcim_ladder beside their selectors, and the
TSAE decoder in the sense enable, so the control block holds none.

The project's rows of these blocks and the source of each limit are listed
in the table below.

=====================  ===========  ===================================================
Row                    Limit        Derivation
=====================  ===========  ===================================================
decode_rows            0            exactly one WWL, RWL and SEL high with the enables
                                    high, and none with them low, for every address
sae_step               50 ps        five of the bench's 10 ps time steps, so that each
                                    code moves SAE later by a step of the circuit
sae_cover              0 ps         the RBL development of the column (0 below VH and
                                    -1 below VL by the 50 mV sense margin) lies
                                    between the delays of codes 0 and 7
cycle_errors           0            every read latches its product, the same-row
                                    read the old one, and every write is done
cycle_spacing          50 ps        two phases that must not overlap stay apart at
                                    their half-supply crossings by five of the
                                    bench's 10 ps time steps
=====================  ===========  ===================================================
