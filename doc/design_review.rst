.. ----------------------------------------------------------------------
.. design_review.rst  findings of the plan reviews and their cover
.. ----------------------------------------------------------------------

=============
Design review
=============

1. Scope
========

ALRIT is a 16x16 ternary compute-in-memory SRAM on IHP SG13G2. Each 9T cell
stores one binary weight, and every column returns the ternary product of the
row input and its weight on the read bitline, where two comparators resolve it
against trimmed thresholds. A replica column and three trim codes (TVH, TVL and
TSAE) let the macro calibrate itself.

The project's own reviews of the plan are recorded here. Each finding is given
with the case in which the design as planned would fail, its severity, the fix
now in the design or the reason there is none, and the test or run that covers
it. The findings come from reading the plan and from hand calculation, and no
simulation was run for them. The figures in the failing cases are therefore
hand estimates, and they are replaced by the results of the covering runs.

The bitcell, the row encoder, the column periphery, the threshold ladder and
the VMID regulator are built so far. A covering bench that does not exist yet
is named as planned, and the status column says how much of the cover is
built.

2. Findings
===========

The findings of the review of the plan are listed in the table below, most
serious first. Sections cited are those of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 13 28 8 24 14 8

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - Calibration searches do not fit the CI time
     - A search that restarts the transient for each code simulates the
       replica writes again every time. At an estimated 6.6 s per simulated ns
       on the extracted 8x8 with periphery, one calibration takes 1.5 to 6
       hours, and tcim_macro with three corners, four samples and fault (d)
       needs about 15 CPU-hours against its 25 minutes of CI.
     - serious
     - The stored codes are confirmed first, and the routine searches only
       when the confirmation fails. The search runs in one transient, with the
       trim pins changed between cycles and the cell states set by ``.ic``.
       Fault (d) is caught on the column slice at tt. Each configuration has a
       short form for CI, and each bench is budgeted as runs times cycles
       times the measured cost per cycle (Sections 6, 10.1 and 11.4).
     - A timed ``signoff sim`` of the array bench at ss_cold on the extracted
       8x8, and CI timed on two cores by each issue that adds CI work
       (planned).
     - not yet built
   * - DR-2
     - The encoder and VMID carry the read current of the whole row
     - At ss and -40 C a 0 read of a row holding only +1 weights sends an
       estimated 61 to 70 uA through LP. With 2 um encoder switches LP settles
       about 70 mV high and RBL is still near 1.09 V at SAE, above VH, so the
       0 is read as +1, and holding VMID within 10 mV against the 0.13 pC that
       arrives before SAE would take about 13 pF.
     - serious
     - The path from the VMID spine to the far cell is kept below 150 ohm, so
       LP rises by less than 20 mV. Each level is passed to each line by one
       wide NMOS. VMID carries at least 6.5 pF besides the regulator, and both
       are sized in the equations (Sections 3.1, 3.3 and 7.2).
     - The row-current bench (``rowcurrent``) at ss_cold: 17 extracted cells
       on one row of the extracted tcim_rowenc, with all +1 and checkerboard
       weights and the inputs +0 and -0, printing LP, LN, VMID and every RBL
       at the sense time, and the project's row ``lp_rise`` (below 20 mV) in
       tcim_cell. The equations' row current and LP rise are compared with
       ngspice in tests/test_equations.py. Each row of the bench is held by
       its own extracted tcim_vmid, and the row ``vmid_row_rise`` bounds VMID
       at the sense time to 20 mV over its nominal level. The regulator's
       ``vmid_load`` bench adds a burst of six zero reads at ss_cold.
     - built
   * - DR-3
     - Read-stack mismatch is larger than the calibration guard
     - The kit mismatch card gives 14 to 20 mV of threshold sigma for RS and
       RP at 0.3 by 0.13 um, and the weakest of the 2560 cells of a 40-sample
       8x8 run carries about half the nominal current. With VH at the centre
       of the replica window a data cell 2.5 sigma weak keeps an estimated
       3 mV of margin at ss_cold, which the Monte Carlo rows at tt do not see.
     - serious
     - RP, RN and RS are sized for the current of a stack 4 sigma weak. VH and
       VL are placed a guard below the upper edge of their windows, which does
       not depend on the read current, and the TSAE guard is taken from the
       Monte Carlo spread. The release form adds 40-sample decode and
       calibration rows at ss_cold and sf_cold, and its array bench decodes
       each data cell (Sections 3.5, 6, 7.2 and 10.1, locked in
       tcim_macro_full).
     - A column slice with one RS shifted by +70 mV, and the 40-sample decode
       at ss_cold and sf_cold printing the margin of each column to VH at SAE
       (planned). The sizing of the stack for 4 sigma is in the equations
       step, and tests/test_equations.py holds the committed widths at or
       above it and compares the weak stack with an ngspice run of its shifts.
     - partly built: the stack sizing; the column slice and the 40-sample
       decode are not yet built
   * - DR-4
     - Codes found on the 8x8 do not carry over to the 16x16
     - RBL grows from about 19 fF to about 26 fF and each row line serves 17
       columns instead of 9, so the 16x16 needs an estimated 40% more time for
       a 0 while one guard code gives 10 to 20%. With the 8x8 codes its 0
       stays above VH at ss_cold and reads as +1, and read_access still passes
       because it checks no value.
     - serious
     - Each macro size has its own codes, and the 16x16 is calibrated for the
       datasheet starting from the 8x8 codes. The access bench checks the
       value that it times, and C_RBL includes the comparator gates and the
       precharge drain (Sections 3.6, 6, 7.2 and 10.1).
     - The 16x16 access bench at ss_cold, run once with the 8x8 codes and
       once with the codes of the 16x16 (planned).
     - not yet built
   * - DR-5
     - Fault (d) planted as an open branch is not caught
     - Opening the branch from tap 4 to the TVH selector leaves VH on its
       decoupling capacitor near the voltage of tap 3. The window at tt spans
       codes 2 to 6, so code 4 still passes and the calibration finds a code.
     - serious
     - Fault (d) is planted as a break of the series string at one tap, which
       pulls the taps above the break to VDD and those below to VSS, so no
       code separates the levels. An open branch is left to the ladder bench,
       which prints each selected threshold against its ratio, because
       catching it in the calibration would need a weaker design
       (Section 10.2).
     - Both patches applied to a copy. The break must give ``code_found = 0``
       on the column slice at tt (planned). The open branch is the fault
       ``ladder_branch_open`` of tcim_cell: it leaves out the via from the
       string node of VH code 4 to its tap wire, and must fail the row
       ``ladder_error`` of the ladder bench, which prints every code of VH
       and VL against its ratio.
     - partly built: the open branch and the ladder bench; the break waits
       for the column slice
   * - DR-6
     - Ordinary writes overwrite the replica weights
     - A write raises the whole WWL, so the replica driver writes whatever
       RDIN holds. Loading row 1 with RDIN at 1 turns its replica cell to +1,
       and the next calibration, which expects -1 there, finds no code and
       fails a healthy macro.
     - moderate
     - The replica write data is the inverse of the row address LSB inside
       the macro, so a write of any row restores the known pattern. The RDIN
       pin is removed (Sections 5.2 and 6).
     - An 8x8 bench that writes the pattern, calibrates, loads every row with
       arbitrary data and calibrates again. The codes must be found and must
       repeat (planned).
     - not yet built
   * - DR-7
     - CI would run Optuna again, and refine would undo fault (a)
     - One Optuna trial costs about 30 s of single-thread ngspice, so the
       5 minutes of the build hold about 20 trials on two cores. If fault (a)
       is planted before refine, Optuna widens PG1 and PG2 again and the fault
       goes uncaught.
     - moderate
     - Refine writes a committed sizes file that the later steps read. Fit,
       equations, refine and sweep run on request (``make size``) and not in
       CI, and fault (a) patches the committed sizes (Sections 7.1, 7.2 and
       10.2).
     - A CI log that times each make target, and the extracted netlist of the
       fault (a) copy showing the shrunk PG1 and PG2 (planned).
     - partly built: committed sizes and fault (a) on them; the timed CI log
       and the extracted-netlist check are not yet built
   * - DR-8
     - The comparators alone take about 55 fJ
     - An NMOS input pair sized for 6 sigma of offset inside half a 150 mV
       margin comes out 1 to 1.5 um wide, and a StrongARM of that size
       switches about 19 fF per read, or 27 fJ. With the other terms a -1
       read costs an estimated 116 fJ per column against the stretch row of
       100 fJ.
     - moderate (stretch row)
     - The energy split is rebuilt from the sized comparators. They use
       minimum reset devices and a tail sized only for the decision time, and
       the guard placement of the thresholds relaxes their offset budget
       (Section 11.3).
     - The comparator bench, with each comparator on its own supply source,
       prints its energy per decision (the stretch row ``cmp_energy``), and
       ``alrit energy`` compared it once with a C V squared count of the
       extracted comparator, which accounts for 91% of it at tt (report
       Column periphery on its extracted layout, Section 2). The comparators
       take 83 fJ and 98 fJ there, so the split misses the stretch row by
       more than the plan feared. The 16x16 energy bench is planned.
     - partly built: the comparators' energy and its count; the 16x16 energy
       bench is not yet built

3. Cases from a second reading
==============================

A second reading of the plan found the five cases in the table below. None of
them was simulated, and all concern parts that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 14 28 25 16 12

   * - ID
     - Case
     - Failing case
     - Rule
     - Covered by
     - Status
   * - S-1
     - Confirming stored codes skips the guards
     - A die between tt and ss_cold whose replica reads only just decode with
       the tt codes is accepted without margin. The 0 of a weaker data cell
       then latches as +1.
     - Stored codes are accepted only if the six replica reads still decode
       with TSAE moved earlier by its guard, and then with TVH and TVL raised
       by theirs. Otherwise the routine searches.
     - A column-slice bench point between two corners (planned).
     - not built yet, on the pending list
   * - S-2
     - Calibration after power-up reads replica cells that were never written
     - A replica cell gets its weight only when its row is written. After
       power-up about three dice in four hold a wrong replica state and report
       no code.
     - The routine first writes one even and one odd row through the pins,
       and the datasheet states this.
     - A bench that starts both replica cells in the wrong state (planned).
     - not built yet, on the pending list
   * - S-3
     - Read and write of the same row in one cycle
     - At ss and -40 C SAE fires about 2.5 ns after RWL, which in a 5 ns cycle
       is after WWL rises. The read can then return neither the old nor the
       new product.
     - A read returns the old weight, and WWL stays low until the read is
       latched.
     - The cycle bench (``cycle``) on the extracted tcim_control8,
       tcim_rowdec8 and tcim_sae8 with one encoder, row and column, at
       ss_cold and ff_hot: a read with +1 and a write of -1 in one cycle
       latches the old +1, the next read gives -1, and WWL rises 1.5 to
       1.7 ns after the latch (rows ``cycle_errors`` and ``cycle_spacing``).
       The pattern bench of the 8x8 and the Verilog model's test are
       planned.
     - built in the control block; the pattern bench and the Verilog test
       are on the pending list
   * - S-4
     - The fourth write address bit is not exercised
     - No bench writes the 16x16 or toggles WADDR[3], so a decoder that drops
       that bit passes on every row.
     - The full 16-row periphery is run at transistor level with a few
       columns, writing a distinct word to each row through the pins and
       reading all rows back.
     - A 16-row write bench with the full row periphery (planned). At the
       block level the decode bench steps tcim_rowdec16 through all 16
       addresses, and the fault rowdec_bit_dropped, which drops the fourth
       address bit of both decoders, must fail its row ``decode_rows``.
     - the decoder's part built; the 16-row bench not built yet, on the
       pending list
   * - S-5
     - The search reads a threshold before it has settled
     - A 20 uA ladder with 1.5 pF of decoupling has a time constant of about
       12 ns against cycles of 2.5 ns. The search reads each new TVH or TVL
       code before the threshold settles, and the guard is lost.
     - A trim settling time is specified from the ladder resistance and the
       decoupling. The routine waits that long after each TVH or TVL change,
       the datasheet states the time, and the simulated time of the bench is
       budgeted for it.
     - The settle bench steps both codes over their full range and prints
       the time to a tenth of a step, against the 300 ns wait of the
       specification (row ``trim_settle``). The calibration benches, with the
       wait in their simulated time, are planned.
     - partly built: the settling time and its row; its users wait for the
       calibration

4. Cases from a reading of the changed plan
===========================================

The fixes of S-1 to S-5 and the edge-rate rule were read once more, by hand
calculation, and five cases held. They are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 14 28 25 16 12

   * - ID
     - Case
     - Failing case
     - Rule
     - Covered by
     - Status
   * - C-1
     - A write-only cycle never writes
     - With WE high and RE low no RWL rises, so a WWL that waits for the
       read's latch is never enabled. Weight loads and calibration writes are
       such cycles.
     - With RE low a write timer started by CLK and WE enables WWL, and the
       outputs keep their last values.
     - The cycle bench (``cycle``), whose first cycle writes +1 with RE low:
       WWL rises from the write timer, the cell flips and the outputs keep
       their values (row ``cycle_errors``, at ss_cold and ff_hot). The
       pattern bench of the 8x8 and the Verilog model's test are planned.
     - built in the control block; the pattern bench and the Verilog test
       are on the pending list
   * - C-2
     - The edge-rate rule and the 150 ohm path cannot both come from one
       device
     - A level device of 150 ohm on a line of about 50 fF switches in about
       12 ps at ff, far faster than the 50 ps edge that moved Q by 83 mV.
     - Each level device keeps its low resistance once on, and its gate is
       ramped by a slow driver, so the line follows the ramp. The edge is
       checked at the fast corners with both row loads.
     - The edge bench (``edge``) on the extracted tcim_rowenc driving the
       extracted rows of 9 and 17 cells, with the project's rows
       ``line_edge`` (200 ps or slower) and ``line_edge_disturb`` at every
       corner of tcim_cell and of tcim_cell_full, and the row-current bench
       for the LP rise at ss_cold.
     - built
   * - C-3
     - The CI budget did not add up
     - Six array runs of 120 ns at 6.6 s per ns, a cycle too short for a read
       and a write at ss_cold, and under-counted 16-row and 16x16 runs came
       to 80 to 90 minutes against 60.
     - The cycle of each corner comes from the ss_cold sequence and the
       budget is rebuilt from the measured cost per simulated ns.
     - CI timed on two cores at each landing that adds CI work, and the cost
       per ns measured by the first macro issue (planned).
     - partly built: CI is timed at each landing
   * - C-4
     - Guard reads on the stored edges make half the samples search
     - Stored codes one guard from the edges of the die that produced them
       put the guard reads on those edges, so about half the Monte Carlo
       samples fail one and search.
     - The stored codes carry one code of slack beyond each guard.
     - The calibration rows of the short form, where no sample may search
       (planned).
     - not built yet, on the pending list
   * - C-5
     - Settling met by cutting the decoupling below the kickback rule
     - 17 comparators of about 1 fC each move 0.5 pF by about 30 mV, so the
       decoupling must be 1.1 to 1.4 pF, and a 2 ns time constant then needs
       a string of 90 to 120 uA.
     - The decoupling is sized from the extracted kickback first; where the
       settling then needs more than about 40 uA, the reference inputs are
       isolated or the wait is lengthened. With 4.19 fC per extracted
       comparator a 2 ns tap would need a 641 uA string, so the string runs
       at 40 uA and the wait is lengthened to 300 ns.
     - The kickback and settle benches of the ladder with the rows
       ``threshold_kickback`` and ``trim_settle``, and ``ladder_current``.
     - built; see Section 8 for the kickback row

5. Findings while building the bitcell
======================================

Three findings came from the runs of the bitcell itself. They are listed in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 25 16 10

   * - ID
     - Finding
     - Failing case
     - Fix
     - Covered by
     - Status
   * - B-1
     - An LP or LN edge couples into the storage node
     - With RP on, the falling LP pulls Q down through the RP channel. A
       50 ps edge moved Q by 83 mV on the extracted cell at tt, against the
       60 mV read-disturb limit.
     - PU was widened from 0.30 to 0.45 um, and the row encoder must drive
       LP and LN with edges of 200 ps or slower. The disturb bench uses that
       ramp.
     - The read_disturb rows of tcim_cell. The edge of the encoder itself is
       on the pending list with tcim_rowenc.
     - partly built
   * - B-2
     - Mirrored rows put two VSS vias 40 nm apart
     - The Metal2 strap that carries VSS over the read row landed on the rail
       inside the cell, so the mirrored cell below placed its own via 40 nm
       away, breaking V1.b and M2.b.
     - The via is centred on the rail line, so that the two cells share it.
     - DRC and LVS of tcim_bitcell_2x2 in tcim_cell.
     - built
   * - B-3
     - The read port can't be drawn wider than 0.53 um
     - Wider RP and RN lift the PMOS row into the VDD tap of the 3.78 um row.
     - The generator refuses such sizes with a message. A longer channel
       does not raise the row, and is the cure when the read stack needs
       more margin.
     - The layout tests just inside and just past the limit.
     - built

6. Findings while building the row encoder
==========================================

The runs of the row encoder gave the findings in the table below. Figures
without another source are from the tcim_cell run of ``signoff run`` on the
extracted encoder at the commit that drew it narrow, or from ``signoff sim``
of the named bench on the layout of the time.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 25 16 10

   * - ID
     - Finding
     - Failing case
     - Fix
     - Covered by
     - Status
   * - E-1
     - The row current is about twice the plan's estimate
     - With RS, RP and RN at 0.50 um a 0 read of 17 cells starts at 130 uA at
       ss_cold (equations; 120 uA in the tests' ngspice row), against the 70 uA
       of the plan. A 150 ohm path would then lift LP by about 20 mV, the
       limit itself.
     - The VMID devices are 32 fingers of 1.25 um, about 71 ohm, for a path
       near 100 ohm. LP rises by 11.7 mV at ss_cold.
     - The row ``lp_rise`` of tcim_cell and the equation tests.
     - built
   * - E-2
     - A line floats while the VMID gate climbs and is lifted above VDD
     - The VDD device let go of LP at once, and the VMID device does not
       conduct until GM passes VMID plus its threshold. Over that climb the
       gate overlap of the 40 um device lifted LP to 1.42 V at ss_cold
       (``signoff sim`` of ``rowcurrent``), and LP settled 2.8 ns after SEL,
       past RWL, so the row's 0 read was slow.
     - The VDD devices are released only when GM passes an inverter threshold
       well under the VMID devices' own, and come back at once on a release
       through an OR-NAND driver. LP now stays at VDD until the VMID device
       takes it, and settles 1.70 ns after SEL at ss_cold.
     - ``settle_ps`` of the edge bench at every corner, and ``lp_rise``.
     - built
   * - E-3
     - Extraction slows the ramp drivers by a third to a half
     - Drivers sized on the schematic gave edges of 235 ps at ff_hot there
       and 345 ps on the first extracted layout, and a line settling 1.75 ns
       after SEL at ss_cold there and 2.85 ns extracted.
     - The drivers are sized on the extracted encoder and rows. The fastest
       edge is 246 ps (ff_hot), 249 ps at ff_cold in the tcim_cell_full run.
     - The row ``line_edge`` of tcim_cell and tcim_cell_full.
     - built
   * - E-4
     - A whole row's 0 is slow at the nominal sense time at ss_cold
     - With every cell of a 17-cell row reading 0, RBL is at 0.970 V 1.2 ns
       after RWL at ss_cold, 30 mV under VH, and 0.689 V at the 2.5 ns of the
       slow corner. A 0 of a whole row thus keeps only 30 mV of margin at the
       nominal sense time at ss_cold, against 95 mV for the one cell of the
       truth bench.
     - The sense time at ss_cold is the trimmed one of the read-access split
       (2.5 ns), which the TSAE calibration must find; nothing in the encoder
       would move it much.
     - The row-current bench prints every RBL at both sense times. The
       calibration rows of tcim_macro are not yet built.
     - open, on the pending list with the calibration
   * - E-5
     - Selecting a row dumps the lines' charge into VMID
     - Both lines and the VMID devices' drains fall from VDD to VMID at each
       selection for a 0, so the VMID node rose by about 10 mV before RWL in
       the benches, with the source's 6.5 pF and 100 ohm.
     - None in the encoder; the regulator must hold VMID against this charge
       as well as the read current.
     - ``vmid_rise_mv`` of the row-current bench, now on the extracted
       regulator, with the row ``vmid_row_rise``.
     - built
   * - E-6
     - RBL rises above VDD in a +1 read
     - RWL and PCH_B rising couple into a precharged RBL that nothing holds,
       to about 1.24 V in the truth bench, and the comparators' SAE edge
       adds to it: 1.255 V at SAE in the column bench at ss_cold.
     - None needed for the cell; the VH comparator's NMOS pair takes it.
     - The column bench, which decodes every +1 read at the five corners.
     - built
   * - E-7
     - An off pair of the encoder leaves a node that only leakage holds
     - The operating point of the benches failed on the extracted encoder,
       and the transient started from a state that ignored the cells' initial
       states, so the truth bench read every weight inverted.
     - The encoder benches carry a 1 Tohm shunt on every node. At tt, where
       the operating point converges without it, the truth figures moved by
       less than 0.01 mV.
     - The truth bench's own rows, which failed without it.
     - built

7. Findings while building the column periphery
================================================

The runs of the column periphery gave the findings in the table below. The
figures marked schematic are from runs of the offset and comparator benches
on the schematic at tt and ss_cold made while sizing, through the project's
own ngspice runs with the kit's mismatch library and fixed seeds. The
others are from the tcim_cell run of ``signoff run`` on the committed layout.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 25 16 10

   * - ID
     - Finding
     - Failing case
     - Fix
     - Covered by
     - Status
   * - K-1
     - A latch set from the comparator's output nodes remembers its last
       decision
     - With the set devices gated straight by the output nodes, the offset
       bench found the trip point 3.5 mV early on a rising ramp and 4.5 mV
       early on a falling one (schematic), because the latch's state loads the
       two output nodes unequally. A NAND latch on the output nodes decided in
       favour of its state at 10 mV of overdrive.
     - The output nodes drive only an inverter each, and one device behind
       each inverter sets a latch of weak cross-coupled inverters. The rising
       ramp then trips within its 1 mV step of the threshold (schematic).
       The comparator repair replaced that latch (K-7): each output node
       now drives the device of a NAND or NOR stack next to the rail, whose
       gate load does not change with the state, and the ramp finds 0.75 to
       2.25 mV on the schematic.
     - ``cmp_offset`` at every corner, and the mean of the mismatch rows.
     - built
   * - K-2
     - The series latch pair, not the input pair, sets the offset
     - The first sizing (2.0 um tail, 0.13 um latch channels) gave an offset
       sigma of 29 mV over 19 samples for the VH comparator (schematic),
       against a budget of 12.2 mV. A 10 mV threshold shift of M3 moved the
       offset by 9 mV, as much as one of M1, because the input drains fall
       within about 40 ps of SAE and the latch takes over before the input
       pair has built a difference.
     - Small tails (0.40 um and 1.00 um), longer latch channels (0.30 um and
       0.20 um) and a 2.0 um pair in both comparators. Sigma is 11.4 mV and
       15.3 mV over 16 samples (schematic), against 12.2 mV and 16.7 mV.
     - ``cmp_offset_high_mc`` and ``cmp_offset_low_mc`` over 8 samples.
     - built
   * - K-3
     - The extracted comparators never changed their output
     - On the first layout D1 coupled 1.34 fF to SAE and D2 0.14 fF, in the
       extracted tcim_cmp_high, and D1 1.24 fF to SAEB in tcim_cmp_low. The
       SAE edge lifted D1 at each decision, and QH stayed 0 over a ramp of
       200 mV either side of VH.
     - The generator routes one half of each comparator and draws its mirror
       image for the partner nets, with the clock drawn alike on both sides
       and the cross-coupled nets crossing in a window on the axis.
     - ``cmp_offset`` on the extracted cells, and the coupling of each pair
       node compared with its partner's.
     - built: with the NAND and NOR latches and SAEB driven from both
       sides of tcim_cmp_low, the systematic offset after extraction is
       -3.75 to -6.75 mV for the VH comparator and -3.75 to -8.25 mV for the
       VL comparator at the five corners, against 12 mV (``cmp_offset`` in
       the sign-off run of the comparator repair, report Comparators)
   * - K-4
     - The offset budget costs decision time
     - A tail small enough for the offset budget lets the input pair work
       longer but slows the decision: 665 ps at ss_cold at 10 mV overdrive
       (schematic), against 350 ps for the comparator and the latch in the
       read-access split. The fast first sizing decided in 547 ps and a latch
       set from the output nodes in 331 ps (schematic), both with the offset
       of K-1 or K-2. The 5 ns read access limit still holds, since the split
       plans 3.0 ns at ss_cold. After extraction, with the wiring of the
       symmetric layout on the output nodes, the slower comparator takes
       798 to 1224 ps over the five corners.
     - NAND and NOR latches set straight from the D nodes, a 1.0 um tail
       and a wider, longer VH latch pair for the offset. Four designs were
       compared (report Comparators): StrongARMs sized for speed, a
       double-tail pair, StrongARMs with neutralised inputs and the chosen
       StrongARMs. None reaches 350 ps once drawn, because the wiring of a
       cell one bitcell wide doubles the capacitance of its D and output
       nodes.
     - ``cmp_decision`` at every corner; ``alrit comparators`` for the four
       designs on the schematic.
     - open: 557 to 916 ps after extraction, on the pending list with the
       four designs in its out_of_reach
   * - K-5
     - One decision draws about 3 fC from the threshold net
     - The 2.0 um input pair that the offset needs moves its gate charge at
       each decision. Seventeen comparators would move a 1.2 pF threshold net
       by about 40 mV, past half a 25 mV trim step.
     - None in the chosen comparator. Neutralising devices on both inputs
       brought it to 0.74 to 1.06 fC after extraction, but their channel
       loads RBL while it develops and the column's margin at ss_cold fell
       to -48.5 mV, so they were not taken. The ladder's decoupling stays
       sized from the extracted figure, with the lengthened trim wait (C-5).
     - ``cmp_kickback`` at every corner, and the ladder's kickback bench with
       17 extracted comparators on each threshold (at most 10.3 mV against
       12.5 mV in the sign-off run of the comparator repair).
     - open: 3.23 to 3.93 fC, on the pending list with four designs in its
       out_of_reach
   * - K-6
     - KLU stops at the first time point of the extracted column
     - With ``.option klu`` the column bench on the extracted tcim_column
       and array stopped with a time step too small at time zero, on the
       branch of a word-line source.
     - ngspice hands pivrel to KLU as its pivot threshold, and the
       extracted netlists hold resistors of a few milliohm. With
       ``.option klu pivrel=0.1`` KLU runs the extracted column, and every
       bench now runs on it.
     - The column bench's own rows, and its comparison with the default
       solver in the report "Benches on KLU against the default solver".
     - built
   * - K-7
     - The output latch completes a change through its weak side
     - Each side of the latch is set by one strong device, and the other
       side follows through a hold inverter that the set device must
       overpower. At ss_cold a fall of QL after extraction takes 1224 ps,
       and the column bench, which read QL 1.0 ns after SAE, found the two
       -1 reads at 0.94 V and 0.79 V. With the VL set devices at 0.60 um
       QL stalled at 0.63 V at tt.
     - A NAND pair behind the VH comparator and a NOR pair behind the VL
       comparator, each D node on the device of the stack next to the rail,
       so both sides of the latch are driven. The column bench reads QH and
       QL just before SAE falls, 1.45 ns after it, and they stand within
       0.006% of the supply of their rails (sign-off run of the comparator
       repair).
     - ``column_decode`` and ``cmp_decision`` at every corner, the column's
       own ``column_latch`` row at every corner, and the release form's
       ``column_latch_ss_mc`` and ``column_decode_ss_mc`` over 16 samples at
       ss_cold.
     - built: NAND and NOR latches replace the ratioed latches; the
       decision time stays open (K-4)

8. Findings while building the references
==========================================

The runs of the ladder and the regulator gave seven findings. They are listed
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 20 30 8 30 30 12

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R-1
     - A diode-fed sink regulates VMID poorly
     - The first regulator mirrored the OTA's output current tenfold from
       a 20 uA tail. Its loop transconductance was about 1.3 mS, so a
       steady 70 uA lifted VMID by 52 mV on the schematic at tt, and a burst
       of zero reads at ss_cold by 30 mV.
     - serious
     - The sink mirrors forty diodes and the tail is about 56 uA. The
       diode keeps the sink's gate a low-impedance node, so the phase margin
       stays above 55 deg.
     - ``vmid_regulation``, ``vmid_rise`` and ``vmid_phase_margin``.
     - built
   * - R-2
     - A MOS-set bias leaves the hot corners short of current
     - A long NMOS set the bias current, which fell at 125 C, and the
       extracted regulator then missed 20 mV under a steady 70 uA at ff_hot
       (21.9 mV) and fs_hot (23.7 mV).
     - moderate
     - The bias runs through a string of twelve rppd units, so the diode's
       own threshold sets more current when hot.
     - ``vmid_regulation`` at the five corners.
     - built
   * - R-3
     - The foot switch lifts every tap
     - The string current through the 8 um foot switch and its wiring put
       VL code 0 6.47 mV above its ratio at ff_hot after extraction,
       against 6.25 mV.
     - minor
     - A 24 um foot switch.
     - ``ladder_error`` at the five corners.
     - built
   * - R-4
     - Wiring, not capacitance, sets the threshold kickback
     - Seventeen extracted comparators moved VL by 14.4 mV at sf_cold with
       17 capacitor units, against 12.5 mV. Going from 13 to 17 units moved
       the ss_cold figure only from 11.7 to 11.4 mV, and with the schematic
       ladder the same comparators moved VL by 6.95 mV and VH by 7.93 mV.
     - serious
     - Each row of capacitor units gets its gates through a 3 um Metal2 band
       with a Via1 cut every 0.84 um, the bands meet a 2.4 um trunk, and the
       VH and VL pins stand on a Metal2 to Metal4 plate filled with vias over
       that trunk. The extracted resistance from pin to gates fell from
       14.8 to 0.44 ohm on VL and from 7.45 to 0.36 ohm on VH.
     - ``threshold_kickback`` at the five corners.
     - built
   * - R-5
     - A zero read of a row lifts VMID past its budget
     - With 22 capacitor units VMID stood 20.3 mV over its nominal level at
       the sense time in the row-current bench at ss_cold, where the lines'
       charge and the read current arrive together.
     - moderate
     - 40 PMOS capacitor units (about 20 pF) on VMID.
     - ``vmid_row_rise`` and ``vmid_rise``.
     - built
   * - R-6
     - A loop broken by a large inductor stalls the transient
     - The first loop bench broke the loop at SENSE with a 1 MH inductor and
       a 1 F capacitor. The load-step transient of the same deck then ran
       for over ten CPU minutes at some corners.
     - minor
     - The open regulator's SENSE is driven by a source set to the closed
       regulator's VMID at the operating point, so both share it.
     - tests/test_refbenches.py against a two-pole model whose phase
       margin, unity-gain frequency and step are computed by hand and by a
       second simulation.
     - built
   * - R-7
     - The references multiply the cost of the column bench
     - On the extracted ladder and regulator the column bench took 244 s at
       tt with the default solver, against about 30 s on sources, and KLU
       still stops at its first time point (K-6).
     - moderate
     - Steps of up to 100 ps between events (134 s, levels within 1.3 mV of
       the 20 ps run), and KLU for the ladder and regulator benches, which
       gave the same figures as the default solver at tt (report "Thresholds
       and mid rail on their extracted layouts", Section 7). With the
       pivot threshold of K-6 the column and vmid_load benches run on KLU
       too.
     - CI timed on two cores, and the report "Benches on KLU against the
       default solver".
     - built

9. Findings while building the row periphery and control
========================================================

The runs of the decoders, the sense enable and the cycle gave five findings.
They are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 20 30 8 30 30 12

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - P-1
     - The TSAE chain stays high into the next read
     - A plain chain of delay cells falls one stage at a time after RWL_EN
       falls. In the first sae run (schematic, tt) code 6 fired 0.32 ns after
       the replica line, because its tap was still high from the read
       before, and code 7 counted the previous pulse.
     - serious
     - Every tap is gated by the replica's far end, so the chain clears
       within one stage. The control block's delays are gated by their
       inputs in the same way.
     - The sae bench, whose eight pulses are 1 ns apart, and
       tests/test_logic.py (the taps fall with the replica).
     - built
   * - P-2
     - Code 0 comes later than the development at the fast corners
     - With a far-end sg13g2_buf_1, a mux4 and mux2 tree and an AND
       before the SAE buffer, code 0 took 590 ps at tt on the schematic
       against a development of 293 ps. On the first extracted layout with a
       NAND and NOR selection it was 441 ps at ff_hot against 403 ps, and
       63 ps late at fs_hot.
     - moderate
     - A one-hot TSAE decode with NAND2, NAND4 and NOR2 levels, a
       sg13g2_buf_4 at the far end for the chain, and code 0 taken from the
       far end itself.
     - Row ``sae_cover`` at the five corners of tcim_cell.
     - built
   * - P-3
     - The precharge returns while RWL is still high
     - PCH_B followed the read phase directly and fell 0.21 ns before RWL
       in the first cycle run at ss_cold, so the precharge device and the
       selected cell fought for RBL.
     - moderate
     - PCH_B is the OR of the read phase and RWL_EN, through one delay stage.
     - The release_precharge spacings of row ``cycle_spacing``.
     - built
   * - P-4
     - The cycle is two to three times the plan's
     - On the extracted blocks a read and a write of one row take 10.4 ns
       from CLK until the control is ready at ss_cold and 9.2 ns at tt,
       against the 5 ns and 3 ns of the plan's budget, and a 10 ns clock
       lost the next edge at ss_cold. RWL waits 2.4 ns
       for LP and LN (the encoder's slow ramps), the latch wait covers the
       comparators' 1.22 ns decision at 10 mV, and TSAE code 4 is needed at
       ss_cold.
     - moderate
     - None in these blocks. The minimum cycles of every corner are
       measured and reported for the datasheet, and the macro benches take
       their cycles from them (C-3). A faster comparator (K-4) and an
       encoder replica for the settling wait are the levers.
     - The cycle bench's ready times, report "Row periphery and control on
       their extracted layouts".
     - open, for the budget of the macro benches
   * - P-5
     - The decoder's outputs are not on the row lines' tracks
     - The track assigner of the standard-cell rows places each row's WWL,
       SEL and RWL at the right edge where it finds room, which differs from
       row to row and from the bitcell's Metal3 tracks.
     - moderate
     - The positions are recorded by the generator. The macro assembly joins
       them to the encoders and row lines.
     - The tcim8x8 layout and its lvs (planned).
     - open, with the 8x8

10. Review of the plan changed by the first measurements
========================================================

The first CI with the whole leaf periphery, an 8x8 assembled from the
extracted leaf cells and a mismatch run of the column changed the plan's
sections on sensing, thresholds, the cycle, calibration, verification and
the CI budget. One reviewer read the specification and the changed plan
alone, worked the cases by hand and ran nothing. Five faults held, and the
plan was changed as below. They are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 14 28 8 25 16 12

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - M-1
     - The array bench did not fit its CI line
     - The line counted 576 simulated ns at 3 s per ns, left out two
       operating points per run (90 to 100 s each, 18 to 20 CPU minutes for
       six runs), and took the confirmation as two cycles where it holds
       eight reads. At the measured 4.5 to 4.8 s per ns the array bench
       alone brings CI to 80 minutes or more.
     - serious
     - The array bench is counted from its sequence (26 cycles a corner, 20
       a sample, 12 operating points). The budget is given at the measured
       cost (about 124 minutes) and with every lever (about 62), and the
       levers gain merged fingers on the capacitance-only netlist and
       complete initial conditions in place of the operating point
       (Section 11.4). The first macro issue measures the extracted 8x8
       before any of its benches is written.
     - The cost report of the tcim8x8 layout, and CI timed on two cores by
       every change that adds CI work.
     - open: the 8x8 is not built; the leaf benches' lever (KLU on every
       bench) is taken, report "Benches on KLU against the default solver"
   * - M-2
     - A reset can draw a new die
     - The kit draws its mismatch with agauss() at every expansion of the
       netlist, and a reset expands it again. Without ``.option seed`` a
       calibration search pieces its window together from several dies.
       Two kit NMOS drew 12.096 uA before and after two resets with
       ``.option seed=7``, and 13.499, 11.348 and 13.653 uA without it.
     - serious, outside sign-off
     - The sign-off header carries ``.option seed``, and every deck that
       alrit runs itself must carry it too (Section 6). The runner
       ``alrit.spice.run`` refuses a deck without a fixed seed, and the
       decode bench writes the sign-off header into its own deck.
     - tests/test_spice.py: one draw of a 0.3/0.13 um sg13_lv_nmos
       survives an alterparam and two resets (6.3219 uA before and after,
       15.341 uA between at the raised gate), differs from the nominal
       device and from another seed, and a deck without the option, with
       it commented out or with ``seed=random`` fails the runner.
     - built
   * - M-3
     - A TSAE code was accepted by the access time alone
     - At ss_cold CLK to RWL takes up to 2 ns, so a late code that still
       meets the 5 ns access latches up to 7 ns after CLK, and the WWL of
       a same-row write starts after the next edge of a 6 ns clock. The
       sample runs, where the TSAE spread appears, held no write after the
       calibration.
     - serious
     - A code is accepted only if the end of the SAE chain plus the write
       and recovery time fits the datasheet cycle. The datasheet states the
       minimum cycle at the latest code the routine can return, and every
       sample run keeps one same-row read and write after the calibration
       (Sections 6 and 10.1).
     - The sample runs of the array bench, and the routine's tests with a
       code just past the cycle.
     - open: the calibration routine and the array bench are not built
   * - M-4
     - The energy budget was out of date
     - The budget allowed 55 fJ for two comparators. The candidates take 58
       to 167 fJ each before extraction and the first pair took 83 to
       107 fJ after it, so the cheapest pair gives about 190 fJ per column,
       and the 40 uA ladder adds 17 fJ at a 6 ns cycle and 29 fJ at
       10.4 ns.
     - moderate, stretch row
     - The energy budget is rewritten from those figures (Section 11.3).
       The stretch row is expected to be printed as missed with its best
       figure, and energy is one of the figures by which the comparators
       are chosen.
     - The comparator bench's energy at every corner, and the 16x16 energy
       bench.
     - partly covered: ``alrit comparators`` gives the energy of four
       designs at the five corners on the schematic (37 to 128 fJ per
       comparator), and the sign-off run of the comparator repair gives
       84 to 114 fJ for the chosen pair after extraction, against the
       stretch row's 22 fJ; the 16x16 energy bench is not built
   * - M-5
     - Bistables other than the cells start metastable
     - Only the cell states were set by ``.ic``. The output latches and the
       control's flops rest in the same condition that left the cells at
       mid-rail, so a standby operating point can leave a latch near
       mid-rail with both devices of its gates on, and after a restart a
       flop resolving from mid-rail can launch an operation before the
       first judged read.
     - moderate
     - Every bistable is started by ``.ic`` and carried through restarts,
       and a bench fails when a latch node sits between 10% and 90% of VDD
       when a figure is taken (Section 10.1).
     - That check in the array, access, standby and static benches.
     - open: those benches are not built

11. Blocks built
================

The bitcell (tcim_bitcell), the row encoder (tcim_rowenc) and the column
periphery (tcim_column) are built so far. The bitcell's hold, write and
read-disturb rows (hold_snm, write_trip and read_disturb) are run by the
tcim_cell sign-off configuration on the extracted layout at five corners (tt,
ss_cold, ff_hot, sf_cold and fs_hot) and over 8 mismatch samples at tt. The
release form tcim_cell_full was run once outside CI, and its report gives the
figures. tcim_bitcell_2x2, four cells abutted with the upper row mirrored, is
checked by DRC and LVS beside the cell.

Fault (a) shrinks PG1 and PG2 in the committed sizes until the write trip is
missed. It must fail the write_trip row, and it does in both forms.

The threshold ladder (tcim_ladder) and the VMID regulator (tcim_vmid) are
signed off in drc, lvs and pex beside the others, and their rows run at the
five corners of tcim_cell. The open-branch twin of fault (d) must fail the
ladder_error row. The figures are in the report "Thresholds and mid rail on
their extracted layouts".

The row decoders (tcim_rowdec8 and tcim_rowdec16), the sense enables
(tcim_sae8 and tcim_sae16) and the controls (tcim_control8 and
tcim_control16) are rows of sg13g2_stdcell gates, signed off in drc, lvs
and pex beside the others. The decode bench runs every address of both
decoders at ss_cold and ff_hot, the sae bench every TSAE code at the five
corners, and the cycle bench the write-only, read-only and same-row cycles
at ss_cold and ff_hot. The figures are in the report "Row periphery and
control on their extracted layouts".
