<!-- ---------------------------------------------------------------------
     solvers.md  benches on KLU, the default solver and their time steps
     --------------------------------------------------------------------- -->

# Benches on KLU against the default solver

## 1. Solver

Every bench of tcim_cell and tcim_cell_full runs on KLU with
`.option klu pivrel=0.1`. ngspice hands pivrel to KLU as its pivot
threshold, and with the default threshold KLU stopped at the first time
point of the extracted column ("timestep too small" on a source branch),
because the extracted netlists hold resistors of a few milliohm. With 0.1
every bench runs, and every figure equals that of ngspice's default solver
within the bounds of Section 3.

The decks that alrit runs itself carry `.option seed`, and its runner refuses
a deck without one (M-2 of the design review). The decode bench writes the
sign-off header, with its seed line, into its own deck.

## 2. Runs

The figures come from the commit that takes KLU on every bench (60a53b6) and
its successors, which change no bench:

- `signoff run signoff/tcim_cell.toml --only spec` on six cores, which met
  every row but the three comparator rows of the pending list;
- `alrit solvers --at standby=tt --jobs 3` on the run folders of that run,
  which runs the deck of each bench at ss_cold (standby at tt, the only
  corner of its row) once as committed and once with its KLU line taken
  out, and compares every value that the two runs print;
- `alrit solvers BENCH --reference TRAN` on the same folders, which runs
  the committed deck against one with another transient at the five
  corners, for the time steps of Section 4;
- `.ci/run` on clean clones on two cores with an empty HOME, for Section 5.

A value printed in mV, V, ps, ns or s counts as moved when it differs by
more than 2 mV or 5 ps. A count that a row judges moves by any difference,
and a value of another unit by more than 1%. The CPU seconds are those of
each ngspice process, from the operating system. The seconds of a bench in
a sign-off run are summed over its run folders from the first file written
to the last; for the benches whose ngspice prints its elapsed time they
equal that sum within 0.1 s in the CI run of Section 5.

## 3. Comparison

Every bench was compared, the cycle bench included: the default solver
reached its operating point by gmin stepping at ss_cold and by source
stepping at ff_hot. The figures that the rows judge and the largest move of
any printed value are listed in the table below for each bench.

| Bench      | Corner  | Values | Judged figures (KLU = default)                      | Largest move of any value | KLU CPU (s) | Default CPU (s) |
|------------|---------|--------|-----------------------------------------------------|---------------------------|-------------|-----------------|
| hold       | ss_cold | 3      | snm_mv 525.582                                      | 0                         | 0.26        | 0.24            |
| write      | ss_cold | 5      | trip_mv 306.55                                      | 0                         | 0.39        | 0.39            |
| disturb    | ss_cold | 20     | delta_mv 33.746                                     | 3e-12 mV                  | 0.96        | 0.95            |
| truth      | ss_cold | 29     | errors 0                                            | 0                         | 14.9        | 28.3            |
| edge       | ss_cold | 67     | min_ps 371.319, disturb_mv 15.4262                  | 2e-6 mV                   | 17.9        | 37.3            |
| rowcurrent | ss_cold | 158    | lp_rise_mv 11.3041, vmid_rise_mv 17.4816            | 0                         | 21.4        | 35.9            |
| offset     | ss_cold | 7      | offset_mv 18.75, offset_high_mv 2.25, offset_low_mv -18.75 | 0                  | 11.8        | 15.4            |
| comparator | ss_cold | 35     | decision_ps 1223.508, kickback_fc 3.351855, energy_fj 95.49327 | 0.0037 mV (seen_low) | 2.4     | 3.2             |
| column     | ss_cold | 61     | errors 0, margin_mv 15.3746                         | 1e-5 mV                   | 27.9        | 121.5           |
| ladder     | ss_cold | 21     | error_mv 2.76999, step_mv 24.89856, current_ua 36.771302 | 1e-6 mV, 2e-8 relative | 5.0       | 56.8            |
| settle     | ss_cold | 14     | settle_ns 265.0278                                  | 0                         | 15.1        | 132.1           |
| kickback   | ss_cold | 20     | kickback_mv 8.31979 against 8.32102                 | 0.218 mV (VL peak, l1_max) | 22.5       | 139.1           |
| vmid_load  | ss_cold | 14     | rise_mv 9.04576                                     | 0                         | 4.8         | 6.7             |
| vmid_loop  | ss_cold | 13     | phase_margin 60.7453, overshoot_pct 5.03371, step_rise_mv 12.0073 | 0           | 6.5         | 12.8            |
| wakeup     | ss_cold | 10     | wakeup_ns 270.0674                                  | 0                         | 15.5        | 50.2            |
| standby    | tt      | 1      | standby_ua 0.305292                                 | 1.3e-6 relative           | 2.1         | 5.5             |
| sae        | ss_cold | 21     | step_ps 255.055, cover_ps 831.352 against 831.282   | 0.07 ps (cover_ps)        | 91.2        | 173.2           |
| decode     | ss_cold | 16     | errors 0                                            | 0                         | 134.8       | 276.9           |
| cycle      | ss_cold | 89     | errors 0, spacing_ps 262.751                        | 0.08 ps (read_ready_ns)   | 265.1       | 695.3           |

No value moved past its bound. The largest move is 0.218 mV, in the peak
of VL while 17 comparators decide in the kickback bench. KLU ran the column
bench at 0.46 s per simulated ns with its operating point (60 ns in 27.9 s)
against 2.0 s on the default solver, and the benches on extracted
references (ladder, settle, kickback) six to eleven times faster.

Two benches gave solver-dependent figures in the first comparison, before
the fixes of this report. In the sae bench the default solver put the
development of the 0 read 34 to 38 ps later than KLU. BL and BLB float
there with the write driver off, the operating point put both near 0 V, and
within a nanosecond of RWL the two solvers had let them drift 73 to 82 mV
apart. In the macro a write leaves them at the rails, so the bench now
starts them there by `.ic`, and the two solvers then agree within 0.07 ps.
The operating point also left the column's output latches near mid-rail,
and they are set by `.ic` too, since that bench never fires them. In the
cycle bench, with 50 ps steps, the default solver started the control's
input registers in the opposite states to KLU, and the first cycle's write
came 19 ps later (11 ps with 10 ps steps); the judged errors and spacing
did not move. In the
final comparison both solvers started the registers alike and agreed within
0.08 ps, but their start states are still chosen by the operating point,
which case M-5 of the pending list holds open.

## 4. Time steps

Each bench's largest time step was compared with another at the five
corners, on KLU. A step was made larger only where no value moved past its
bound, and made smaller where the larger one was found wrong. The studies
are listed in the table below, with the CPU seconds of one run at ss_cold.

| Bench    | Before | Tried against                  | Result                                                                 | Now   | CPU at ss_cold (s) |
|----------|--------|--------------------------------|------------------------------------------------------------------------|-------|--------------------|
| truth    | 20 ps  | 50 ps                          | no value moved; 100 ps moved two 0 levels at tt by 2.02 mV              | 50 ps | 22.2 to 14.9       |
| edge     | 10 ps  | 20 ps                          | no value moved; 50 ps moved 9 to 18 of 67 values                        | 20 ps | 22.6 to 15.1       |
| kickback | 10 ps  | 20 ps                          | no value moved                                                          | 20 ps | 35.7 to 21.2       |
| offset   | 10 ps  | 20 ps, 100 ps                  | 100 ps moved offset_low_mv by 7.5 mV at tt; with 20 ps KLU stopped with a time step too small at 130.5 ns at tt | 10 ps | 11.7 |
| decode   | 10 ps  | 20 ps                          | a far-end fall moved by 5.37 ps at ss_cold and 5.16 ps at ff_hot        | 10 ps | 134.8              |
| sae      | 50 ps  | 20, 10 and 5 ps                | 50 ps put codes 2 and 3 of tcim_sae16 54 and 89 ps late at ss_cold; 10 ps keeps step_ps and cover_ps within 1.1 ps of 5 ps at every corner, each code within 7.7 ps (code 7 at ff_hot) | 10 ps | 27.6 to 91.2 |
| cycle    | 50 ps  | 20, 10 and 5 ps                | 50 ps put the read-and-write ready time 0.30 ns late and spacing_ps 28 ps high at ss_cold, and spacing_ps 32 ps high at ff_hot; 20 ps still up to 43 ps late; 10 ps keeps spacing_ps within 1.1 ps of 5 ps and the ready times within 9 ps at ss_cold and 14 ps at ff_hot | 10 ps | 69 to 265 |
| column   | 100 ps | 50, 20 and 10 ps               | the judged figures hold within 1.35 mV of 20 ps at every corner; at ss_cold two latched QL levels move by up to 67 mV (both below 0.15 V) and the least margin is 1.95 mV above that of 10 ps | 100 ps, on the pending list | 27.9 |

The sae and cycle benches were wrong by up to 0.3 ns with 50 ps steps, and
ngspice's truncation-error control did not shorten the steps enough on its
own. Tightening it (trtol 1 or 2 with 50 ps steps) left the delays of the
sae bench 53 to 142 ps late, so the largest step itself is limited. The report "Row periphery and control on their
extracted layouts" gives the sense enable's delays and the minimum cycles
again from the 10 ps runs.

## 5. CI time

.ci/run was timed on clean clones on two cores (taskset, empty HOME), once
at the head before this work (88999f4) and once after it (7d5f26a). The
minutes of each part are listed in the table below.

| Part                      | Before (min) | After (min) |
|---------------------------|--------------|-------------|
| set-up and build          | 1.1          | 1.0         |
| tests                     | 2.5          | 2.1         |
| tcim_cell drc, lvs, pex   | 1.7          | 1.4         |
| tcim_cell specification   | 29.7         | 20.6        |
| tcim_cell faults          | 7.6          | 8.2         |
| total                     | 40.9         | 32.0        |

The seconds of the five slowest benches, summed over their runs in those
two CI runs, are listed in the table below.

| Before     | Runs | Seconds | After      | Runs | Seconds |
|------------|------|---------|------------|------|---------|
| column     | 13   | 1741.7  | cycle      | 2    | 542.3   |
| truth      | 13   | 364.3   | sae        | 5    | 420.0   |
| offset     | 13   | 238.0   | column     | 13   | 419.5   |
| sae        | 5    | 232.1   | decode     | 2    | 267.5   |
| decode     | 2    | 193.8   | offset     | 13   | 152.6   |

All benches took 3520 s before and 2405 s after. Of these, the sae and
cycle benches took 962 s with the 10 ps steps that their delays need,
against 359 s with 50 ps before. tcim_cell takes 28.9 minutes of sign-off
against the goal of 20, which is missed and stands on the pending list. Of
the faults, rowdec_bit_dropped took 346 s, most of it in the two runs of the
decode bench.

## 6. Not done

The release form tcim_cell_full was not run; its benches are the same decks.
The column bench keeps its 100 ps steps (Section 4), on the pending list
until the comparator repair sets its timing again. The control's input
registers and the comparators' output latches of the leaf benches still
start from the operating point (M-5).
