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
which CI does not run.

## 2. Design

alrit sizes and generates a ternary-weight compute-in-memory SRAM on IHP
SG13G2. The first block is tcim_bitcell, a 9T cell with a 6T write block and
a pass-transistor XNOR read port, carried from the committed sizes through
netlist, layout, extraction and sign-off.

## 3. Tools

The project needs the following tools on the machine.

| Tool      | Used for                                                        |
|-----------|-----------------------------------------------------------------|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows |
| ngspice   | every bench                                                     |
| IHP SG13G2 kit under `PDK_ROOT` | models, PCells and the rule decks           |

alrit sets `PDK` to the kit of the specification for its own ngspice runs,
whatever `PDK` the shell holds, and starts each run from the kit's
`.spiceinit` in a run folder of its own, with one thread. The sign-off
benches get their models from `signoff`.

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

## 6. Repository

| Path        | Contents                                             |
|-------------|------------------------------------------------------|
| alrit/      | the sizing tool and the layout generator             |
| specs/      | specification files, the default first               |
| sizes/      | committed device sizes                               |
| templates/  | jinja2 templates of the netlists                     |
| cells/      | netlists generated from the templates                |
| benches/    | ngspice testbenches                                  |
| signoff/    | configurations, locked limits and the pending list   |
| doc/        | first-cut calculation, design review                 |
| tests/      | tests, with cases/, fixtures/ and faults/            |
