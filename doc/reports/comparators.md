<!-- ---------------------------------------------------------------------
     comparators.md  the column's comparators, four designs and the choice
     --------------------------------------------------------------------- -->

# Comparators

## 1. Design

Each column senses RBL with two clocked StrongARM comparators,
tcim_cmp_high against VH and tcim_cmp_low against VL. Each is followed by an
output latch that holds its result until the next SAE.

tcim_cmp_high has an NMOS input pair and is fired by SAE. D1 or D2 falls
and sets a NAND pair. tcim_cmp_low has a PMOS input pair and is fired by
SAEB, which an inverter on each side of the cell drives from SAE. D1 or D2
rises and sets a NOR pair. In both, each D node drives the device of the
stack next to the rail, and both sides of the latch are driven, so no device
holds against another and the latch finishes a change as fast as it starts
it.

The input pairs are 3.2 um (VH) and 3.0 um (VL) wide at 0.13 um, so that
the two comparators load RBL with about the gate area of the first design
(0.81 um2 against 0.82 um2), and the VH pair meets the least area of the
first cut (0.41 um2). The offset is set by the series latch pair, not by the
input pair (K-2 of the design review), so the VH comparator's NMOS latch
pair is 3.0/0.20 um and its tail 1.0 um. The sizes are in sizes/tcim.toml. The two
halves of each cell are drawn as mirror images about the tail, and the two
SAEB inverters of tcim_cmp_low make its clock wiring alike on both sides.

## 2. Runs

The figures come from the runs in the table below, all on the working tree
that became the commit of this report (the comparator repair).

| Run | Figures |
|-----|---------|
| `alrit comparators --jobs 2` | four designs on the schematic, at the five corners of the short form and over 16 mismatch samples at tt (seeds 1 to 16), Section 3 |
| `signoff run signoff/tcim_cell.toml` | the chosen design after extraction with every row of the short form, Section 4 |
| `alrit crossing --process tt/ss/ff ... --benches comparator offset column` on the extracted cells of each design | the neutralised design after extraction, Section 4 |
| `make latch-rows` | the release form's two latch rows at ss_cold over 16 samples, Section 5 |
| `alrit crossing --process ss --temp -40 --vdd 1.08`, and the same at ff and 125 C | the crossings of the column, Section 6 |

## 3. Designs on the schematic

Four designs were run on the comparator bench (decision at 10 mV of
overdrive into 5 fF, kickback drawn from the threshold source while SAE is
high, energy from each comparator's own supply) and the ramp bench
(offset):

- strongarm: StrongARMs sized for speed, with NAND and NOR latches and
  plain inputs;
- double_tail: a double-tail pair with plain inputs, a NOR latch behind the
  NMOS one and a NAND latch behind the PMOS one;
- neutralised: StrongARMs whose inputs each carry a device of the pair's
  kind with its drain and source on a clock that turns its channel off as
  the tail turns the input device's on, so that it gives back the charge the
  input draws;
- chosen: the StrongARMs of Section 1.

The neutralisers were sized on the extracted cells, where the wiring couples
into the inputs as well, so on the schematic they are over-compensated and
the design kicks 1.8 to 2.0 fC. The tables below were written by
`alrit comparators`. The first gives each corner.

| Design | Corner | Decision high (ps) | Decision low (ps) | Kickback (fC) | Energy high (fJ) | Energy low (fJ) | Offset high (mV) | Offset low (mV) |
|---|---|---|---|---|---|---|---|---|
| strongarm | tt | 283.8 | 373.2 | 6.34 | 39.9 | 67.5 | -2.25 | -0.75 |
| strongarm | ss_cold | 376.9 | 493.0 | 5.55 | 37.3 | 62.3 | -0.75 | -0.75 |
| strongarm | ff_hot | 228.8 | 295.0 | 7.25 | 44.4 | 75.7 | -2.25 | -0.75 |
| strongarm | sf_cold | 290.5 | 369.6 | 6.43 | 38.2 | 66.8 | -0.75 | -0.75 |
| strongarm | fs_hot | 280.6 | 378.8 | 6.33 | 42.7 | 69.8 | -2.25 | -0.75 |
| double_tail | tt | 296.7 | 256.7 | 6.25 | 86.1 | 116.0 | -0.75 | -0.75 |
| double_tail | ss_cold | 377.7 | 306.9 | 5.54 | 81.0 | 109.2 | -0.75 | -0.75 |
| double_tail | ff_hot | 243.4 | 222.0 | 7.13 | 96.2 | 127.5 | -0.75 | -0.75 |
| double_tail | sf_cold | 281.6 | 257.5 | 6.33 | 85.3 | 112.9 | -0.75 | -0.75 |
| double_tail | fs_hot | 314.8 | 266.6 | 6.26 | 90.0 | 121.3 | -0.75 | -0.75 |
| neutralised | tt | 309.5 | 435.7 | 1.91 | 76.8 | 65.3 | -0.75 | -2.25 |
| neutralised | ss_cold | 389.9 | 587.3 | 1.89 | 72.1 | 61.9 | -0.75 | -0.75 |
| neutralised | ff_hot | 275.6 | 340.0 | 1.77 | 86.9 | 72.1 | -2.25 | -2.25 |
| neutralised | sf_cold | 313.0 | 426.8 | 1.99 | 74.1 | 64.7 | -0.75 | -2.25 |
| neutralised | fs_hot | 322.9 | 441.7 | 1.80 | 82.3 | 67.5 | -0.75 | -2.25 |
| chosen | tt | 304.6 | 402.3 | 3.75 | 57.1 | 54.2 | -0.75 | -0.75 |
| chosen | ss_cold | 380.4 | 536.9 | 3.39 | 52.5 | 51.0 | -0.75 | -0.75 |
| chosen | ff_hot | 271.5 | 312.9 | 4.24 | 66.3 | 60.7 | -0.75 | -2.25 |
| chosen | sf_cold | 307.0 | 390.7 | 3.52 | 54.3 | 53.7 | -0.75 | -2.25 |
| chosen | fs_hot | 318.4 | 409.3 | 4.06 | 62.4 | 56.3 | -0.75 | -0.75 |

The second gives the offsets over the 16 samples and the worst sample of
each figure. The double-tail pair failed in 7 of its 32 sample runs, where
its offset lay beyond the 60 mV span of the benches' search and ramp, so its
mismatch is larger than either bench can measure. Its second stage sees the
mismatch of its latch at the small gain of a short integration.

| Design | Samples | Offset high mean / sigma (mV) | Offset high, mean +- 3 sigma (mV) | Offset low mean / sigma (mV) | Offset low, mean +- 3 sigma (mV) | Slowest decision high (ps) | Slowest decision low (ps) | Largest kickback (fC) |
|---|---|---|---|---|---|---|---|---|
| strongarm | 16 | -4.2 / 14.7 | -48.4 to 40.0 | 0.4 / 11.7 | -34.7 to 35.4 | 298.2 | 385.3 | 6.45 |
| double_tail | 16 | failed / failed | failed to failed | failed / failed | failed to failed | failed | failed | failed |
| neutralised | 16 | -3.6 / 10.5 | -35.0 to 27.9 | -1.6 / 15.4 | -47.8 to 44.6 | 314.1 | 444.9 | 2.02 |
| chosen | 16 | -3.2 / 9.2 | -30.8 to 24.4 | 0.4 / 18.4 | -54.8 to 55.5 | 310.4 | 408.3 | 3.85 |

Without neutralisers a pair fast enough for the decision row draws 5.5 to
7.3 fC from its threshold, six to eight times the kickback row. The
double-tail pair is the fastest on the schematic, but its offset and its
kickback rule it out. The chosen pair's VL comparator has a three-sigma band
of -54.8 to 55.5 mV over these 16 samples, wider than the 50 mV of its
mismatch row, which its 8 samples on the extracted cell meet (Section 4).

## 4. After extraction

The chosen design's figures at each corner of the short form are given in
the table below. Every row of tcim_cell but the comparators' decision and
kickback is met, and the VL comparator's systematic offset, which missed its
row at -18.75 to -27.75 mV with the first latches, is now inside 12 mV.

| Corner  | Decision VH / VL (ps) | Kickback (fC) | Energy VH / VL (fJ) | Offset VH / VL (mV) |
|---------|-----------------------|---------------|---------------------|---------------------|
| tt      | 469.1 / 714.2         | 3.54          | 88.0 / 107.1        | -5.25 / -5.25       |
| ss_cold | 576.1 / 915.7         | 3.23          | 84.0 / 104.2        | -3.75 / -3.75       |
| ff_hot  | 417.8 / 557.4         | 3.93          | 97.4 / 113.6        | -6.75 / -8.25       |
| sf_cold | 469.8 / 686.7         | 3.34          | 85.0 / 106.6        | -5.25 / -5.25       |
| fs_hot  | 484.5 / 740.4         | 3.80          | 93.7 / 109.3        | -3.75 / -6.75       |

Over the 8 samples at tt the VH comparator's offset has a mean of -7.1 mV and
a sigma of 7.0 mV (band -28.2 to 13.9 mV), and the VL comparator's -5.4 mV
and 8.9 mV (band -32.2 to 21.3 mV). The trip point that the comparator
bench's search finds lies within 5.4 mV of the ramp's offset at every corner.
The column decodes every read at every corner and sample. Its least margin
is 8.9 mV at ss_cold, where a 0 read stands at 0.990 V against VH at
0.999 V at the nominal sense time, and 83.1 mV at sf_cold. QH and QL stand
within 0.006% of the supply of their rails when they are sampled.
Seventeen comparators move VH or VL by at most 10.3 mV, against 12.5 mV.

The neutralised design was drawn and extracted by the generator in the
working tree and run at three corners. Its figures are given in the table
below. It meets the kickback row at tt and ss_cold and nearly at ff_hot.

| Corner  | Decision VH / VL (ps) | Kickback (fC) | Energy VH / VL (fJ) | Offset VH / VL (mV) |
|---------|-----------------------|---------------|---------------------|---------------------|
| tt      | 493.9 / 884.4         | 0.86          | 115.0 / 125.2       | 5.25 / -2.25        |
| ss_cold | 624.7 / 1170          | 0.74          | 110.2 / 122.3       | 5.25 / 2.25         |
| ff_hot  | 432.7 / 673.3         | 1.06          | 126.1 / 132.5       | 6.75 / -3.75        |

In the column at ss_cold, however, its 0 read stood at 1.048 V when SAE
crossed half the supply, against VH at 0.999 V, so the margin was -48.5 mV.
The chosen design's 0 read stands at 0.990 V at the same instant. The
neutraliser on RBL conducts until SAE, so its full channel loads RBL while
it develops, and the 0 level was already 1.013 V just before the SAE edge.
The read still decoded, because the VH input channel then pulled the
floating RBL down by 74 mV before the decision, and the neutraliser's
charge came back only after it.

## 5. Latch at ss and -40 C

`make latch-rows` ran the release form's two latch rows on the column bench
at ss_cold over 16 mismatch samples, and ended in SIGNOFF PASS. Every read
decoded in every sample, and QH and QL stood within 0.0034% of the supply
of their rails when they were sampled, against the row's 10%. The margin of
RBL inside the window of its product at the nominal thresholds ranged from
-53.2 to 31.8 mV over the samples: the 0 level sits within some tens of
mV of VH at the nominal sense time at ss_cold, and the reads decoded with
each sample's own comparator offset. Setting the sense time and the
thresholds of a die is the calibration's task.

## 6. Crossing

The comparator and column benches were run again outside CI with
`alrit crossing --process ss --temp -40 --vdd 1.08`, with VH, VL and VMID
following the supply. The comparators decided at every step, in 805 ps (VH)
and 1217 ps (VL) at 10 mV of overdrive, where the first comparators' VL
latch had stalled at mid-rail, and drew 2.76 fC. The column decoded the
writes, the two +1 and the two -1 reads, and QH and QL stood within 0.23% of
the supply of their rails when sampled. The four 0 reads decoded as +1: the
read stack moves RBL only to 1.02 V in the nominal sense time, against VH at
0.90 V, as before the repair. That read needs the trimmed sense time, and
the row stays on the pending list. At ff, 125 C and 1.08 V
(`alrit crossing --process ff --temp 125 --vdd 1.08`) the comparators
decided in 489 ps and 664 ps and drew 3.45 fC, and the column decoded every
read with a least margin of 164.4 mV. Neither block holds a kit passive, so
the passive corners do not enter.

## 7. Choice

The designs were judged by the figures of the plan's choice: the decode
margin at ss_cold, the cycle, the decoupling that the kickback needs and
the energy per read.

- Decode margin: the chosen design keeps a margin at ss_cold (8.9 mV,
  against 24.5 mV with the first design), while the neutralised one gives
  it up (-48.5 mV), because its neutraliser loads RBL while it develops.
- Cycle: the slower comparator decides in 916 ps at ss_cold, against
  1224 ps for the first design and 1170 ps for the neutralised one. The
  control block's latch wait was sized for 1.22 ns and is not shortened
  here, so the cycle bench gives the same read-and-write cycle (10.1 ns at
  ss_cold) and 0.3 ns of that wait is now slack.
- Decoupling: the chosen design draws 3.2 to 3.9 fC, about as much as the
  first design (3.35 to 4.19 fC), so the ladder keeps its 8.5 pF on each
  threshold and its 300 ns wait. The neutralised design would allow about a
  quarter of that decoupling.
- Energy: 84 to 114 fJ per comparator, about that of the first design (79 to
  107 fJ) and 25 to 40 fJ less than the neutralised design. Every ternary
  read fires both comparators of its column, so they alone draw 188 to
  211 fJ per column read (the sums of Section 4), against the 100 fJ of the
  stretch row for the energy of a read, which therefore fails on the built
  parts before the precharge, the row lines and the references are counted.

The decision row (350 ps) is missed by every design once it is drawn: the
D nodes and the latch outputs of a cell one bitcell wide carry 6 to 10 fF of
wiring after extraction, against 3 to 4 fF of devices, and the decision
grows by a factor of 1.7 to 2. The kickback row (0.88 fC) is met only by the
neutralised design, at the cost of the read margin. Both rows stay on the
pending list with their best figures and the records of the designs.
