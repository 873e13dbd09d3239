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

The sae and cycle benches first ran with steps of up to 50 ps, which put
their delays up to 0.3 ns late (report "Benches on KLU against the default
solver", Section 4). Sections 3 to 6 give them again from 10 ps runs on KLU:
`signoff run signoff/tcim_cell.toml --only spec` at commit 7d5f26a, the
cycle bench at tt, sf_cold and fs_hot with `signoff sim` on that tree, and
the crossings with `alrit crossing` on the netlists of that run.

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
| tt      | 369.6       | 1419.6      | 2183.9      | 209.9           | 632.0            | 262.4      |
| ss_cold | 443.9       | 1720.1      | 2649.2      | 255.1           | 1275.3           | 831.4      |
| ff_hot  | 303.3       | 1178.6      | 1812.3      | 177.5           | 401.4            | 98.1       |
| sf_cold | 349.0       | 1380.4      | 2126.2      | 209.0           | 960.1            | 611.1      |
| fs_hot  | 392.2       | 1485.2      | 2282.9      | 218.3           | 442.3            | 50.1       |

The least step and the cover are over both sense enables, and the cover is
the least of the development less code 0 and code 7 less the development.
tcim_sae8 is 43 to 96 ps faster at every code, because its replica row and
SAE line are shorter. The development of the 0 sets the range at every
corner but ff_hot, where that of the -1 does. The smallest code that holds
the development is 3 at ss_cold (1465 ps) and sf_cold, and 1 at tt, ff_hot
and fs_hot. fs_hot keeps the least room between code 0 and the development
(50 ps). The bench starts BL and BLB at the rails and the column's output
latches in a set state, so that the operating point does not leave them
where each solver resolves them its own way.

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
| precharge off (PCH_B rises)    | 1.18         | 0.79        |
| LN settled within 10 mV        | 2.50         | 1.68        |
| RWL rises                      | 3.55         | 3.03        |
| SAE rises                      | 5.22         | 4.18        |
| QH latched                     | 6.12         | 4.83        |
| WWL rises                      | 7.80         | 6.31        |
| WWL falls                      | 8.63         | 7.10        |
| RWL falls                      | 9.41         | 7.64        |
| precharge on (PCH_B falls)     | 9.68         | 7.82        |
| control ready for the next CLK | 10.09        | 8.09        |

The least spacing between two phases that must not overlap was 263 ps at
ss_cold and 173 ps at ff_hot, both between RWL falling and the precharge
returning. WWL rose 1.68 ns after the latch at ss_cold and 1.48 ns at
ff_hot, and RWL after the lines had settled by at least 0.65 ns.

## 5. Minimum cycles

The ready time of a cycle runs from CLK until the control has cleared and,
after a read, RBL is back within 50 mV of the supply. It is the shortest
clock period of that cycle, and it is listed for every corner in the table
below, at TSAE code 4.

| Corner  | Write only (ns) | Read (ns) | Read and write (ns) |
|---------|-----------------|-----------|---------------------|
| tt      | 3.40            | 7.77      | 8.89                |
| ss_cold | 3.92            | 8.85      | 10.09               |
| ff_hot  | 3.02            | 7.03      | 8.09                |
| sf_cold | 3.21            | 7.32      | 8.40                |
| fs_hot  | 3.68            | 8.49      | 9.72                |

Against 5 ps steps these ready times are within 9 ps at ss_cold and 14 ps at
ff_hot. The runs with 50 ps steps had put them up to 0.3 ns later, and an
11 ns clock at ss_cold and a 9 ns clock at ff_hot, which those runs passed
without error, were not run again. With the smallest code that holds the
development and one code of guard, a die runs code 4 at ss_cold and
sf_cold and a smaller code at the other corners, which shortens the read by
the difference of the SAE delays, for example 0.46 ns at tt with code 2 on
tcim_sae8. The read-and-write cycle is three times the plan's 3 ns at tt
and twice its 5 ns at ss_cold. RWL rises 2.4 ns after the precharge turns
off at ss_cold, waiting for the encoder's slow ramps, the latch wait covers the comparators' decision of
1.22 ns at 10 mV of overdrive, and both delay chains are sized for ss_cold
and are nearly as long at the fast corners (P-4 of the design review).

## 6. Crossings

The sae and cycle benches were run once outside CI with `alrit crossing` at
ss, -40 C and ff, 125 C, both at 1.08 V with the thresholds following the
supply. The blocks hold no kit passive, so the resistor corner does not
enter. The figures are in the table below.

| Crossing          | Least step (ps) | Cover (ps) | Development (ps) | Cycle errors | Read and write ready (ns) |
|-------------------|-----------------|------------|------------------|--------------|---------------------------|
| ss, -40 C, 1.08 V | 348.2           | 853.0      | 2606             | lost at 12 ns | 13.28 (16 ns clock)      |
| ff, 125 C, 1.08 V | 213.4           | 158.2      | 521.6            | 0            | 9.52                      |

The decode bench was run at ss_cold and ff_hot with the supply at 1.08 V
(`signoff sim ... decode --at vdd=1.08`). No row was wrong, and the slowest
far-end edge was 141.9 ps (WWL of the 17-cell row at ss_cold), with a WWL
delay of 548.6 ps there.

At ss, -40 C and 1.08 V the read-and-write cycle needs more than 12 ns, so
the bench's 12 ns clock lost the edge of the next cycle, its read did not
take place and the measures of that cycle failed. Run again with a 16 ns
clock, the bench gave no error, a least spacing of 357.5 ps and ready times
of 5.18 ns, 11.64 ns and 13.28 ns, so the datasheet's cycle at 1.08 V is
taken from that run rather than from the 1.2 V corners.
