<!-- ---------------------------------------------------------------------
     row_periphery.md  decoders, sense enable and control, extracted
     --------------------------------------------------------------------- -->

# Row periphery and control on their extracted layouts

## 1. Runs

The figures below come from `signoff run signoff/tcim_cell.toml` on the
working tree of the commit that adds the decoders, the sense enables and the
controls, run on six cores. It ended in SIGNOFF OPEN with only the three
comparator rows of the pending list missed, every row of these blocks met,
DRC, LVS and extraction passed for all six cells, and the four faults were
caught. The cycle bench was run at tt, sf_cold and fs_hot with
`signoff sim signoff/tcim_cell.toml cycle --corner NAME` on the same tree
before the last change of the sense enable's Metal4 columns, which moved
no device, and the crossings with `alrit crossing` on the extracted
netlists of an earlier run of that tree. `signoff run
signoff/tcim_cell_full.toml --only drc,lvs,pex` passed for all 21 cells.

The sizes of the cells are given in the table below.

| Cell           | Width (um) | Height (um) | Gates |
|----------------|------------|-------------|-------|
| tcim_rowdec8   | 24.00      | 30.24       | 64    |
| tcim_rowdec16  | 24.00      | 60.48       | 120   |
| tcim_sae8      | 60.00      | 15.12       | 41 and a dummy row of 9 cells  |
| tcim_sae16     | 70.56      | 15.12       | 41 and a dummy row of 17 cells |
| tcim_control8  | 59.52      | 30.24       | 67    |
| tcim_control16 | 59.52      | 37.80       | 79    |

## 2. Decoders

The decode bench stepped both decoders through every address, the read
address on the row and the write address on its mirror, and checked all
WWL, SEL and RWL outputs once with the enables low and once with them high.
No row was wrong at ss_cold or ff_hot. Row 0 of each decoder drove an
extracted row of cells, and the edges and delays at the far cell of that row
are listed in the table below. The delay runs from the enable's half-supply
crossing to the line's.

| Corner  | Row of | WWL rise / fall (ps) | RWL rise / fall (ps) | WWL delay (ps) | RWL delay (ps) |
|---------|--------|----------------------|----------------------|----------------|----------------|
| ss_cold | 9      | 82.5 / 64.7          | 69.7 / 54.2          | 344.9          | 147.5          |
| ss_cold | 17     | 110.1 / 85.9         | 87.3 / 69.1          | 402.5          | 161.6          |
| ff_hot  | 9      | 70.8 / 54.0          | 60.0 / 44.9          | 251.9          | 109.1          |
| ff_hot  | 17     | 91.9 / 71.8          | 75.1 / 56.8          | 292.3          | 119.9          |

The WWL delay includes the predecoder that carries the enable, and the RWL
delay only the row's NAND2 and driver. The edges are computed by the bench
from the written waveforms. On a run of the decode bench at ss_cold on an
earlier layout of the decoders, ngspice's own `meas` on the same waveforms
gave 69.71 ps for the RWL rise of the 9-cell row (69.71 ps from the bench),
54.18 ps for its fall (54.18 ps) and 109.56 ps for the WWL rise of the
17-cell row (109.55 ps). The same measure at the driver's end of these
rows differed by less than 0.1 ps, because a row line of Metal3 has about
34 ohm.

The fault rowdec_bit_dropped makes the high predecoder take address bit 2
for bit 3. The decode bench found 48 rows wrong under it at ss_cold.

## 3. Sense enable

The sae bench fired each sense enable once per TSAE code and read a 0 and a
-1 on a column of 16 cells in the same run. The development is the time from
RWL to RBL 50 mV under VH for the 0, or under VL for the -1, whichever is
later. The delays of tcim_sae16, from the replica line's half-supply
crossing to SAE's, are listed in the table below.

| Corner  | Code 0 (ps) | Code 4 (ps) | Code 7 (ps) | Least step (ps) | Development (ps) | Cover (ps) |
|---------|-------------|-------------|-------------|-----------------|------------------|------------|
| tt      | 368.8       | 1543.1      | 2374.1      | 238.6           | 629.6            | 260.8      |
| ss_cold | 446.6       | 1835.3      | 2834.9      | 273.1           | 1272.1           | 825.5      |
| ff_hot  | 303.1       | 1300.5      | 2012.3      | 202.2           | 402.5            | 99.4       |
| sf_cold | 348.9       | 1507.2      | 2328.9      | 236.7           | 967.2            | 618.3      |
| fs_hot  | 393.7       | 1590.2      | 2469.1      | 241.4           | 441.4            | 47.7       |

The least step and the cover are over both sense enables, and the cover is
the least of the development less code 0 and code 7 less the development.
tcim_sae8 is 40 to 70 ps faster at every code, because its replica row and
SAE line are shorter. The development of the 0 sets the range at the cold
corners and that of the -1 at the hot ones. The smallest code that holds
the development is 3 at ss_cold (1562 ps), 2 at sf_cold, and 1 at tt,
ff_hot and fs_hot. fs_hot keeps the least room between code 0 and the
development (48 ps).

## 4. Cycle

The cycle bench ran tcim_control8 with tcim_rowdec8, tcim_sae8 at TSAE code
4, one encoder, a row of 9 cells and one column through five 12 ns cycles:
a write of +1 with RE low, a read of 0, a read with +1 and a write of -1 of
the same row in one cycle, a read of -1 and a read with the input -1. Every
read latched its product, the same-row cycle the old +1, and both writes
flipped the cell at every corner. The phases of the same-row cycle, from
CLK, are given in the table below.

| Phase                          | ss_cold (ns) | ff_hot (ns) |
|--------------------------------|--------------|-------------|
| precharge off (PCH_B rises)    | 1.23         | 0.84        |
| LN settled within 10 mV        | 2.53         | 1.73        |
| RWL rises                      | 3.64         | 3.11        |
| SAE rises                      | 5.43         | 4.40        |
| QH latched                     | 6.32         | 5.05        |
| WWL rises                      | 8.06         | 6.59        |
| WWL falls                      | 8.91         | 7.40        |
| RWL falls                      | 9.70         | 7.96        |
| precharge on (PCH_B falls)     | 10.00        | 8.17        |
| control ready for the next CLK | 10.39        | 8.44        |

The least spacing between two phases that must not overlap was 291 ps at
ss_cold and 204 ps at ff_hot, both between RWL falling and the precharge
returning. WWL rose 1.74 ns after the latch at ss_cold and 1.53 ns at
ff_hot, and RWL after the lines had settled by at least 0.71 ns.

## 5. Minimum cycles

The ready time of a cycle runs from CLK until the control has cleared and,
after a read, RBL is back within 50 mV of the supply. It is the shortest
clock period of that cycle, and it is listed for every corner in the table
below, at TSAE code 4.

| Corner  | Write only (ns) | Read (ns) | Read and write (ns) |
|---------|-----------------|-----------|---------------------|
| tt      | 3.50            | 8.10      | 9.22                |
| ss_cold | 4.01            | 9.14      | 10.39               |
| ff_hot  | 3.15            | 7.36      | 8.44                |
| sf_cold | 3.33            | 7.67      | 8.75                |
| fs_hot  | 3.78            | 8.80      | 10.06               |

The bench was run once more at ss_cold with an 11 ns clock, just over the
read-and-write ready time, and gave no error, a least spacing of 286 ps and
the same ready times, and at ff_hot with a 9 ns clock, which gave no error
and a least spacing of 200 ps. With the smallest code that holds the development and one code of guard,
a die runs code 4 at ss_cold and a smaller code at the other corners, which
shortens the read by the difference of the SAE delays, for example 0.5 ns
at tt with code 2 on tcim_sae8. The read-and-write cycle is three times the
plan's 3 ns at tt and twice its 5 ns at ss_cold. RWL waits 2.4 ns at ss_cold for the
encoder's slow ramps, the latch wait covers the comparators' decision of
1.22 ns at 10 mV of overdrive, and both delay chains are sized for ss_cold
and are nearly as long at the fast corners (P-4 of the design review).

## 6. Crossings

The sae and cycle benches were run once outside CI with `alrit crossing` at
ss, -40 C and ff, 125 C, both at 1.08 V with the thresholds following the
supply. The blocks hold no kit passive, so the resistor corner does not
enter. The figures are in the table below.

| Crossing          | Least step (ps) | Cover (ps) | Development (ps) | Cycle errors | Read and write ready (ns) |
|-------------------|-----------------|------------|------------------|--------------|---------------------------|
| ss, -40 C, 1.08 V | 360.3           | 924.8      | 2621             | 1 at 12 ns   | 13.2                      |
| ff, 125 C, 1.08 V | 234.1           | 151.7      | 517.4            | 0            | 9.86                      |

The decode bench was run at ss_cold and ff_hot with the supply at 1.08 V
(`signoff sim ... decode --at vdd=1.08`). No row was wrong, and the slowest
far-end edge was 141.9 ps (WWL of the 17-cell row at ss_cold), with a WWL
delay of 548.6 ps there.

At ss, -40 C and 1.08 V the read-and-write cycle needs 13.2 ns, so the
bench's 12 ns clock lost the edge of the next cycle and its read did not
take place. The reads that ran decoded right. Run again with a 16 ns clock,
the bench gave no error, a least spacing of 366 ps and ready times of
5.23 ns, 11.84 ns and 13.50 ns, so the datasheet's cycle at 1.08 V is taken
from that run rather than from the 1.2 V corners.
