<!-- ---------------------------------------------------------------------
     README.md  alrit, ternary CIM SRAM sizing tool and macro
     --------------------------------------------------------------------- -->

# alrit

## 1. Commands

The two set-up commands on a fresh machine are listed in the table below.

| Command      | Does                                                                  |
|--------------|-----------------------------------------------------------------------|
| `make`       | makes `.venv`, then builds every netlist and layout from `sizes/tcim.toml` on the default specification `specs/tcim.toml` |
| `make test`  | runs the tests                                                        |

Sign-off runs with `make signoff`, which builds from source and runs
`signoff run` on every CI configuration (today `signoff/tcim_cell.toml`).
`make signoff-full` runs the release form `signoff/tcim_cell_full.toml`,
which CI does not run, and `make latch-rows` runs two of its rows alone, the
column bench at ss_cold over 16 samples, from a configuration that
`python -m alrit.rows` writes with those rows and the form's corners,
cells and benches. `alrit comparators` runs the comparator designs of
`alrit/comparators.py` and the chosen one on the schematic, on the
comparator and ramp benches at the five corners and over 16 samples, and
prints their tables; with `--rows` it tables the CSV of an earlier run. `alrit firstcut` prints the sizes that the equations
give for the read port, the encoder's level devices and the comparator input
pairs beside the committed ones, and the decoupling of the thresholds; it
runs short ngspice fits and caches them under `build/fit`. Two commands read
the extracted netlists of the last sign-off run. `alrit energy` sets each
comparator's energy per decision in the comparator bench against a C V
squared count of its nodes, and
`alrit crossing --process ss --temp -40 --res bcs --vdd 1.08 --benches ladder settle`
runs the named benches at a corner that the configurations do not hold
(the comparator and column benches by default). Two more read the run
folders of the last sign-off run. `alrit solvers` runs each bench's deck of
one corner again on KLU and on ngspice's default solver and compares every
figure that they print, or with `--reference` compares the committed
transient with another at every corner, and `alrit runtimes` sums the
seconds of each bench's runs.

## 2. Design

alrit sizes and generates a ternary-weight compute-in-memory SRAM on IHP
SG13G2. Eight blocks are built so far, each carried from the committed sizes
through netlist, layout, extraction and sign-off. tcim_bitcell is a 9T cell
with a 6T write block and a pass-transistor XNOR read port. tcim_rowenc, one
per array row, drives the cell row's LP and LN to VDD, VMID or VSS from the
ternary input A, B and parks both at VDD when its row is not selected.
tcim_column, one under every array column, precharges RBL, senses it against
VH and VL and drives BL and BLB for a write. tcim_ladder gives VH and VL from an rppd
string, each through a 3-bit selector, and the set point of VMID, which
tcim_vmid holds against the read current of a whole row. The row periphery
and the control are built of sg13g2_stdcell gates: tcim_rowdec8 and
tcim_rowdec16 decode the write and read rows, tcim_sae8 and tcim_sae16 time
SAE from a replica row through eight TSAE taps, and tcim_control8 and
tcim_control16 register the inputs and run the phases of a cycle.

The encoder decodes A and B with pass gates controlled by A, A_bar, B and
B_bar, gates the result with SEL, and passes each level to each line through
one wide device. The level devices keep the path from VMID to the far cell of
a 17-cell row under 150 ohm, and their gates are ramped by slow drivers, so
that LP and LN switch no faster than 200 ps. Every level device turns off
fast and on slowly. On a selection for VMID the VDD devices are released
only once the VMID gates pass an inverter threshold well under the VMID
devices' own, so that the lines are never left floating while those gates
ramp and couple into them. Its levels are given in the table below.

| SEL | A | B | Input | LP   | LN   |
|-----|---|---|-------|------|------|
| 0   | x | x | none  | VDD  | VDD  |
| 1   | 0 | 0 | -1    | VSS  | VDD  |
| 1   | 0 | 1 | -0    | VMID | VMID |
| 1   | 1 | 0 | +0    | VMID | VMID |
| 1   | 1 | 1 | +1    | VDD  | VSS  |

The column periphery is four cells under each array column, from the array
down: the write driver, the RBL precharge device, the VH comparator and the
VL comparator. The write driver drives BL to DIN and BLB to its complement
while WE is high and leaves both floating otherwise. Each comparator is a
StrongARM clocked by SAE, with an NMOS input pair for VH and a PMOS pair for
VL, followed by a latch that holds the result until the next SAE: a NAND pair
behind the VH comparator and a NOR pair behind the VL comparator, each set
from the StrongARM's D nodes. The outputs are decoded as in the table below.

| Product | QH | QL |
|---------|----|----|
| +1      | 1  | 1  |
| 0       | 0  | 1  |
| -1      | 0  | 0  |
| invalid | 1  | 0  |

## 3. Tools

The project needs the following tools on the machine.

| Tool      | Used for                                                        |
|-----------|-----------------------------------------------------------------|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows |
| ngspice   | every bench                                                     |
| IHP SG13G2 kit under `PDK_ROOT` | models, PCells and the rule decks           |

alrit sets `PDK` to the kit of the specification for its own ngspice runs,
whatever `PDK` the shell holds, and starts each run from the kit's
`.spiceinit` in a run folder of its own, with one thread. It refuses a deck
without `.option seed`, because the kit draws its mismatch again at every
reset and alterparam, and only a fixed seed keeps one die through a run. The
sign-off benches get their models and their seed from `signoff`.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`.

Extraction is done by Magic through `signoff`, since the kit carries a Magic
technology file. The benches simulate the extracted netlist with wiring
capacitance.

## 4. Python packages

The package is built on numpy, scipy, optuna, jinja2, spicelib, laygo2 and
klayout, all served from PyPI. The layout is placed on laygo2 grids with
laygo2 templates of the kit's SG13_dev PCells. laygo2 writes GDS only through
gdspy, so the generator converts the laygo2 design to GDS through klayout.db.

## 5. Layout

tcim_bitcell is 3.84 um by 3.78 um, the height of an sg13g2_stdcell row, with
the VSS rail at the bottom and the VDD rail at the top. Rows are mirrored in
pairs and share rails, and the cell carries its own well and substrate ties
under the rails. Its ports are listed in the table below.

| Port      | Layer  | Direction  |
|-----------|--------|------------|
| BL, BLB   | Metal4 | vertical   |
| RBL       | Metal4 | vertical   |
| WWL, RWL  | Metal3 | horizontal |
| LP, LN    | Metal3 | horizontal |
| VDD, VSS  | Metal1 | rails      |

tcim_bitcell_2x2 abuts four cells with the upper row mirrored and is signed
off beside the cell, so that the edges and shared rails are checked.

tcim_rowenc is a row of the same height, 74.88 um wide, that abuts the cell
row on its left. Its ports are listed in the table below. The Metal3 tracks
of the cell's RWL and WWL are left free over the whole encoder, so that the
word lines can be routed over it.

| Port      | Layer  | Direction                                   |
|-----------|--------|---------------------------------------------|
| A, B      | Metal4 | vertical, full height, shared by all rows   |
| VMID      | Metal4 | vertical plate, full height                 |
| SEL       | Metal2 | at the left edge                            |
| LP, LN    | Metal3 | at the right edge, on the cell's tracks     |
| VDD, VSS  | Metal1 | rails                                       |

tcim_rowslice abuts two encoder rows, the upper mirrored, each with two
cells, to check the junction of encoder and array. tcim_bitcell_1x9 and
tcim_bitcell_1x17 are the rows of the 8x8 and 16x16, with their row-line
ports at the driven end so that the extraction keeps the line resistance.
They load the encoder in the edge bench.

The column periphery cells are rows 3.84 um high, the width of the bitcell,
turned by 90 degrees under the array column. tcim_column stacks them in the
order of the array edge down and abuts a copy of itself unmirrored, so a
macro places one under every column. It is 3.84 um wide and 53.71 um tall. Its ports are listed in the table
below. tcim_column_2x abuts two columns and is signed off beside it.

| Port                   | Layer  | Place                                          |
|------------------------|--------|------------------------------------------------|
| BL, BLB, RBL           | Metal4 | top edge, at the bitcell's bitline positions   |
| WE, PCH_B, SAE, VH, VL | Metal4 | across the column, edge to edge, shared by all columns |
| DIN, QH, QL            | Metal3 | bottom edge                                    |
| VDD, VSS               | Metal1 and Metal4 | rails along the edges, straps across the foot |

tcim_bitcell_16x1 is one column of 16 cells with its bitline ports at the
bottom end, where the column periphery abuts, for the column bench.

tcim_ladder is 128.57 um by 39.56 um. Its 48 units stand in one row over a
chain of periphery rows that holds the foot switch, the bit inverters and
the sixteen decoder slices, each slice under its own tap, and the two
capacitor arrays sit under their selectors. Each tap has a wire of its own
to its transmission gate. The VH and VL pins stand on via-filled plates over
the capacitor arrays' gate trunks, so the comparators' kickback reaches the
capacitors through under half an ohm. tcim_vmid is 64.00 um by 54.02 um: one
periphery row with the OTA, bias and sink, the twelve bias units upright
beside it, and the 40 capacitor units above, joined to the sink by a VMID
spine. Both are drawn from the device tables of `alrit/reference.py`.

The references are two cells. tcim_ladder is a string of 48 rppd units of
25 mV each between a foot switch and VDD. TVH selects one of taps 36 to 43 for
VH and TVL one of taps 4 to 11 for VL, each through a NAND3 decoder and
transmission gates, and tap 16 is the set point VREF. Each threshold net
carries 8.5 pF of MOS decoupling against the kickback of a row of
comparators, so a change of TVH or TVL settles in up to 300 ns, and every
user of the trims waits that long before a read. tcim_vmid compares SENSE
with VREF in a PMOS-input OTA whose output current the NMOS sink mirrors
fortyfold, and holds VMID on about 20 pF of PMOS capacitors to VDD. SENSE is joined
to VMID at the far end of the VMID spine. EN low turns off the string, the
regulator's bias and its sink. The codes are given in the table below.

| Code | TVH2..0 | VH (V) | TVL2..0 | VL (V) |
|------|---------|--------|---------|--------|
| 0    | 000     | 0.900  | 000     | 0.100  |
| 4    | 100     | 1.000  | 100     | 0.200  |
| 7    | 111     | 1.075  | 111     | 0.275  |

Each code k gives VH = 0.900 V + k x 25 mV and VL = 0.100 V + k x 25 mV at
1.2 V, and both follow VDD in proportion.

The decoders, sense enables and controls are rows of kit standard cells
whose GDS is read from the PDK at build time and placed as instances, routed
on Metal2 to Metal4 with Metal5 and above left free. The gates and nets of
each block are listed once in `alrit/rowdec.py`, `alrit/sae.py` and
`alrit/control.py`, and both the netlist and the layout are written from
that list. Their sizes are given in the table below.

| Cell           | Width x height (um) | Rows                                   |
|----------------|---------------------|----------------------------------------|
| tcim_rowdec8   | 24.00 x 30.24       | one per array row                      |
| tcim_rowdec16  | 24.00 x 60.48       | one per array row                      |
| tcim_sae8      | 60.00 x 15.12       | chain, dummy row of 9 cells, selection, TSAE decode |
| tcim_sae16     | 70.56 x 15.12       | chain, dummy row of 17 cells, selection, TSAE decode |
| tcim_control8  | 59.52 x 30.24       | registers, then the phase logic        |
| tcim_control16 | 59.52 x 37.80       | registers, then the phase logic        |

A cycle starts on the rising edge of CLK while EN is high. A read selects
the encoder and ends the precharge at once, raises RWL once LP and LN have
settled, and counts as latched a comparator decision after SAE. A write
raises WWL after that latch when RE is high, so a read and a write of one
row return the old product, and after a short timer when RE is low. The
outputs keep their values through a cycle without a read.

## 6. Benches

The benches are listed in the table below. hold, write and disturb are
written by hand, and the others are rendered from `specs/tcim.toml` by
`alrit build`, except decode, which `alrit.logicbenches` writes at each run
under signoff, once the far ends of the extracted rows are known. In the truth and edge benches VMID is still a source with
the output resistance budgeted for the regulator (100 ohm) and its 6.5 pF.
The rowcurrent bench holds each row on its own extracted tcim_vmid, and the
column bench takes VH, VL and VMID from the extracted tcim_ladder and
tcim_vmid.

Every bench runs on KLU with `.option pivrel=0.1`. ngspice hands pivrel to
KLU as its pivot threshold, and at the default KLU stops on the milliohm
resistors of the extracted netlists. The report "Benches on KLU against the
default solver" compares each bench with the default solver and gives the
time steps.

| Bench      | Circuit                                            | Figures                          |
|------------|----------------------------------------------------|----------------------------------|
| hold       | one cell, butterfly                                | snm_mv                           |
| write      | one cell, both sides written in one DC sweep       | trip_mv                          |
| disturb    | two cells read with the four inputs                | delta_mv                         |
| truth      | a column of 16 cells, two rows through encoders, the eight rows of Table 1 at the nominal sense time | errors, margin_mv and a margin per product |
| edge       | encoders on the rows of 9 and 17 cells             | min_ps, settle_ps, disturb_mv    |
| rowcurrent | a 0 read of 17 cells, all +1 and checkerboard, each row on tcim_vmid, at ss_cold | lp_rise_mv, vmid_rise_mv, LP, LN and every RBL at the sense time |
| offset     | both comparators, RBL on a slow ramp across each threshold | offset_high_mv, offset_low_mv, offset_mv |
| comparator | both comparators, 10 mV above and below each threshold, own supplies | decision_ps, kickback_fc, energy_fj |
| column     | tcim_bitcell_16x1 on tcim_column: two writes through the driver, then the eight rows of Table 1, on the ladder and the regulator | errors, margin_mv |
| ladder     | tcim_ladder at every code, an operating point each | error_mv, step_mv, current_ua, column_energy_fj |
| settle     | tcim_ladder stepped from code 0 to 7 and back       | settle_ns                        |
| kickback   | 17 of each comparator deciding at once on tcim_ladder | kickback_mv                    |
| vmid_load  | tcim_vmid under six zero reads of a 17-column row at ss_cold | rise_mv                 |
| vmid_loop  | tcim_vmid with its loop broken at SENSE, and a 70 uA load step | phase_margin, overshoot_pct, step_rise_mv |
| wakeup     | tcim_ladder and tcim_vmid from EN rising            | wakeup_ns                        |
| standby    | tcim_ladder and tcim_vmid with EN low               | standby_ua                       |
| sae        | tcim_sae8 and tcim_sae16 at every TSAE code, beside a column read of 0 and -1 | d0_16_ps to d7_16_ps, step_ps, dev_ps, cover_ps |
| decode     | tcim_rowdec8 and tcim_rowdec16 at every address, row 0 on an extracted row | errors, edges and delays at the far end |
| cycle      | tcim_control8, tcim_rowdec8, tcim_sae8, an encoder, a row and a column through five cycles | errors, spacing_ps, ready times |

## 7. Repository

| Path        | Contents                                             |
|-------------|------------------------------------------------------|
| alrit/      | the sizing tool and the layout generator             |
| specs/      | specification files, the default first               |
| sizes/      | committed device sizes                               |
| templates/  | jinja2 templates of the netlists and benches         |
| cells/      | netlists generated from the templates                |
| benches/    | ngspice testbenches, most rendered by alrit build    |
| signoff/    | configurations, locked limits and the pending list   |
| doc/        | first-cut calculation, design review, reports        |
| tests/      | tests, with cases/, fixtures/ and faults/            |
