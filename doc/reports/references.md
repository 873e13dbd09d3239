<!-- ---------------------------------------------------------------------
     references.md  threshold ladder and VMID regulator, extracted
     --------------------------------------------------------------------- -->

# Thresholds and mid rail on their extracted layouts

## 1. Runs

The figures below come from `signoff run signoff/tcim_cell.toml` on the
working tree of the commit that adds tcim_ladder and tcim_vmid, which ended
in SIGNOFF OPEN with only the comparator rows of the pending list missed,
and from `alrit crossing` on the extracted netlists of that run. DRC, LVS
and extraction passed for both cells. tcim_ladder is 128.57 um by 39.56 um
(5086 um2) and tcim_vmid 64.00 um by 54.02 um (3457 um2).

## 2. Ladder

The string is 48 rppd units between a 24 um foot switch and VDD. Its rows
over the five corners of the short form are listed in the table below. The
error is the largest distance of VH or VL from its fraction of the supply
over all eight codes, and the step the smallest rise from one code to the
next. The energy is the string's share of one of 17 columns at the 3 ns
read cycle.

| Corner  | Error (mV) | Smallest step (mV) | Current (uA) | Energy per column (fJ) |
|---------|------------|--------------------|--------------|------------------------|
| tt      | 3.09       | 24.86              | 39.99        | 8.47                   |
| ss_cold | 2.77       | 24.90              | 36.77        | 7.79                   |
| ff_hot  | 4.62       | 24.66              | 44.29        | 9.38                   |
| sf_cold | 3.07       | 24.89              | 40.02        | 8.47                   |
| fs_hot  | 3.17       | 24.76              | 39.88        | 8.45                   |

The foot switch and its wiring lift the lower taps, so the largest error is
always VL at code 0. The set point VREF lies 1.3 to 1.8 mV above its ratio.

## 3. Settling, kickback and wake-up

Each threshold carries 17 NMOS (VH) or PMOS (VL) units of 0.5 pF. The
settling time of a full-range code step, the largest move of VH or VL while
17 extracted comparators of each kind decide at once, and the wake-up from
EN are listed in the table below.

| Corner  | Settling (ns) | Kickback (mV) | Wake-up (ns) |
|---------|---------------|---------------|--------------|
| tt      | 247.5         | 8.57          | 252.4        |
| ss_cold | 265.0         | 8.30          | 270.1        |
| ff_hot  | 227.2         | 9.48          | 237.3        |
| sf_cold | 243.2         | 8.76          | 256.7        |
| fs_hot  | 251.5         | 9.21          | 252.6        |

The wait after a change of TVH or TVL, and after EN rises, is 300 ns in the
specification. It is set by the decoupling that the comparators' kickback
needs (4.19 fC each) and by the 40 uA string, as Section 9 of the first-cut
calculation derives. The kickback is set as much by the wiring between the
comparators and the capacitors as by the capacitance. A first layout, with
the pins at the far end of the output straps and the units' gates joined by
narrow Metal1 strips, moved VL by 14.4 mV at sf_cold; with the same
comparators the schematic ladder moved it by 6.95 mV. The pins now stand on
via-filled plates over the arrays' gate trunks, and each row of units has a
Metal2 band over its gate strip.

## 4. Regulator

The regulator's rows are listed in the table below. The phase margin and
the unity-gain frequency are those of the loop broken at SENSE, the
regulation is the rise of VMID under a steady 70 uA, and the overshoot is
the swing past the final level after that step. The rise in a burst of six
zero reads at ss_cold is taken from VMID before the burst, and the rise in a
zero read of a whole row through the encoder from the nominal 0.40 V.

| Corner  | Phase margin (deg) | Unity gain (MHz) | Overshoot (%) | Regulation (mV) | Burst rise (mV) | Row rise (mV) |
|---------|--------------------|------------------|---------------|-----------------|-----------------|---------------|
| tt      | 62.1               | 27.3             | 5.3           | 12.98           |                 |               |
| ss_cold | 60.7               | 30.6             | 5.0           | 12.01           | 9.05            | 17.48         |
| ff_hot  | 73.4               | 19.3             | 5.8           | 14.89           |                 |               |
| sf_cold | 62.9               | 32.5             | 4.8           | 10.99           |                 |               |
| fs_hot  | 67.2               | 19.9             | 6.0           | 16.25           |                 |               |

The burst and row rises are run at ss_cold only, where the specification
gives the row current. In the burst each read draws 0.173 pC from the RBLs
before its sense time and 0.194 pC in all. With EN low the ladder and the
regulator draw 0.305 uA at tt, against the periphery's 0.5 uA.

## 5. Column on the references

The column bench now takes VH, VL and VMID from the extracted tcim_ladder
and tcim_vmid at codes 4 and 4. It decoded every write and read at the five
corners and over 8 samples at tt. The smallest margin is 15.4 mV at
ss_cold, against 24.5 mV on ideal thresholds, because VMID now stands about
1 mV over its nominal level and rises in the read, so the 0 level at the
nominal sense time sits higher under VH. It is 89.7 mV at sf_cold and 184 to
191 mV at the other corners.

## 6. Crossings

The ladder, settle and vmid_load benches were run once outside CI with
`alrit crossing`, with the resistors against the transistors and at a supply
of 1.08 V. At 1.08 V the taps, and so the thresholds and the set point,
scale with the supply. The figures are listed in the table below.

| Crossing                  | Error (mV) | Step (mV) | Current (uA) | Settling (ns) | Burst rise (mV) | VMID set error (mV) |
|---------------------------|------------|-----------|--------------|---------------|-----------------|---------------------|
| ss, -40 C, res bcs, 1.2 V | 3.30       | 24.88     | 43.82        | 230.5         | 8.54            | 1.06                |
| ff, 125 C, res wcs, 1.2 V | 4.98       | 24.64     | 37.19        | 263.2         | 12.07           | -6.75               |
| ss, -40 C, res wcs, 1.08 V| 2.68       | 22.41     | 33.08        | 273.7         | 10.56           | 1.85                |
| ff, 125 C, res bcs, 1.08 V| 3.47       | 22.26     | 39.63        | 230.4         | 12.53           | -6.31               |

Every crossing met the rows of the short form. At 1.08 V the step is
22.5 mV by design, so the smallest step is read against that. The
regulator holds VMID 6 to 7 mV under its set point at 125 C, where the
pull-up current and the pair's offset meet the sink's mirror. The column bench at ss,
-40 C and 1.08 V still decodes six of its eight reads wrong. The 0 level
stands at 1.016 V against VH at 0.90 V at the nominal sense time, and the VL
comparator's latch does not resolve the two -1 reads. This stands on the
pending list, as it did on ideal thresholds. At ff, 125 C and 1.08 V the
column decodes with a margin of 169.5 mV.

## 7. Solvers and step

KLU and the default solver gave the same figures at tt on an earlier
extraction of the same cells, with 13 capacitor units per threshold, for the
ladder (error 5.2598 mV in both), settle (191.37 ns in both),
wake-up (194.87 ns in both) and kickback (13.159 mV against 13.175 mV), in
5, 20, 32 and 13 s against 47, 125, 126 and 45 s. vmid_load runs on the
default solver, because KLU took steps of a few picoseconds from its start
on the extracted regulator. The column bench allows steps of up to 100 ps
between events. At tt every level at the sense times moved by at most
1.26 mV against 20 ps steps, and the run took 134 s against 244 s.
