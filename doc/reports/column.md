<!-- ---------------------------------------------------------------------
     column.md  column periphery on its extracted layout
     --------------------------------------------------------------------- -->

# Column periphery on its extracted layout

## 1. Runs

The figures below come from `signoff run signoff/tcim_cell.toml` on commit
27058c8, which ended in SIGNOFF OPEN with every failed row on the pending
list, and from `alrit crossing` and `alrit energy` on the extracted netlists
of that run. DRC, LVS and extraction passed for tcim_precharge,
tcim_cmp_high, tcim_cmp_low, tcim_write_driver, tcim_column, tcim_column_2x
and tcim_bitcell_16x1. tcim_column is 3.84 um wide and 53.71 um tall, so the
column periphery is 206 um2 per column.

## 2. Comparators

The comparators and their output latches were redesigned in the comparator
repair, and the report Comparators gives their figures, the four designs
compared and the choice. The figures of the first comparators, with ratioed
output latches, are kept in the table below for comparison (signoff run of
27058c8).

| Corner  | VH offset (mV) | VL offset (mV) | Decision (ps) | Kickback (fC) | Energy VH / VL (fJ) |
|---------|----------------|----------------|---------------|---------------|---------------------|
| tt      | 3.75           | -23.25         | 943           | 3.74          | 83.0 / 98.3         |
| ss_cold | 2.25           | -18.75         | 1224          | 3.35          | 79.4 / 95.5         |
| ff_hot  | 5.25           | -27.75         | 798           | 4.19          | 94.8 / 106.9        |
| sf_cold | 2.25           | -23.25         | 928           | 3.54          | 82.4 / 96.0         |
| fs_hot  | 6.75           | -24.75         | 986           | 3.97          | 88.5 / 102.8        |

`alrit energy` set the energy of the first comparators at tt against a
C V squared count of the same run. Each node's capacitance was taken from the
imaginary part of its admittance at 1 GHz on the extracted netlist, and its
upward travel from the run. The count came to 75.8 fJ for the VH comparator
against 83.0 fJ from its supply, and 89.9 fJ against 98.3 fJ for the VL
comparator, so the count accounts for 91% of each. It leaves out the crowbar
current that flows while the latch regenerates. The D nodes carried 9.4 to
9.7 fF after extraction, against 4.4 fF on the schematic. The count was not
repeated for the new comparators.

## 3. Column

The column bench wrote row 15 to +1 and row 14 to -1 through the write
driver and decoded all eight reads of Table 1 at every corner and in every
sample. With the comparators of the repair, the smallest margin of RBL
inside the window of its product was 8.9 mV at ss_cold, where a 0 read
stands at 0.990 V against VH at 0.999 V at the nominal sense time; it is
83.1 mV at sf_cold and 170 to 186 mV at the other corners and in the samples
(signoff run of the comparator repair). With the first comparators it was
24.5 mV at ss_cold.

## 4. Crossings

The comparator and column benches were run once outside CI with
`alrit crossing` at ss and -40 C and at ff and 125 C, both with VDD at
1.08 V and the thresholds and VMID of the specification unchanged. Neither
block holds a kit passive, so the passive corners do not enter. The figures
are in the table below.

| Crossing            | Column errors | Margin (mV) | 0 level (V) | Decision (ps) |
|---------------------|---------------|-------------|-------------|---------------|
| ss, -40 C, 1.08 V   | 4             | -67.6       | 1.068       | failed        |
| ff, 125 C, 1.08 V   | 0             | 128         | 0.692       | 929           |

At ss, -40 C and 1.08 V the read stack moves RBL by only 12 mV in the
nominal 1.2 ns, so the four 0 reads decode as +1, and the VL comparator's
latch stalls at mid-rail in its search and decisions (K-7). The first needs
the trimmed sense time and a threshold that follows VDD, as the ladder's
taps will. The second needs a latch that does not rely on a ratio. These
runs were made with the first comparators. With those of the repair, and the
thresholds following the supply, the VL latch resolves every read and only
the four 0 reads remain wrong at ss, -40 C and 1.08 V (report Comparators,
Section 6).
