<!-- ---------------------------------------------------------------------
     tcim_cell_full.md  release-form sign-off of tcim_bitcell
     --------------------------------------------------------------------- -->

# tcim_cell_full run of tcim_bitcell

## 1. Run

`signoff run signoff/tcim_cell_full.toml` was run once outside CI on the
committed sizes, at the eleven corners of the release form and with 40
mismatch samples at each of tt_cold, tt and tt_hot. It ended in SIGNOFF OPEN,
with only the two truth-table rows open, as listed in signoff/pending. DRC,
LVS and extraction passed for tcim_bitcell and tcim_bitcell_2x2, and fault
(a) was caught by the write-trip row. The whole run took 57 s on eight cores.

## 2. Specification rows

The rows were measured on the extracted cell, as in the table below, which
the run wrote.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold static noise margin, smaller butterfly lobe | at least 220 | 428.59 | mV | ff_hot | 428.59 | 525.58 | met |
| hold static noise margin, smaller butterfly lobe, over local mismatch | at least 220 | 429.21 | mV | tt_hot sample 14 | 429.21 | 502.5 | met |
| bitline voltage at which the cell flips, other bitline at VDD | at least 150 | 266.6 | mV | sf_cold | 266.6 | 413.81 | met |
| bitline voltage at which the cell flips, other bitline at VDD, over local mismatch | at least 150 | 277.8 | mV | tt_cold sample 31 | 277.8 | 385.02 | met |
| largest storage-node excursion during a ternary read | at most 60 | 38.757 | mV | ss_hot | 24.944 | 38.757 | met |
| largest storage-node excursion during a ternary read, over local mismatch | at most 60 | 35.896 | mV | tt_hot sample 26 | 28.203 | 35.896 | met |
| rows of the eight-row input-weight table decoded wrong | at most 0 |  |  |  |  |  | not measured |
| rows of the eight-row input-weight table decoded wrong, over local mismatch | at most 0 |  |  |  |  |  | not measured |
| bitcell bounding box | at most 20 | 18.965 | um2 | the bounding box of tcim_bitcell | 18.965 | 18.965 | met (stretch) |

## 3. Corners

The release form holds every crossing of process and temperature, slow and
cold (ss_cold) and fast and hot (ff_hot) among them, so no separate crossing
run was made. The cell has no resistor or capacitor of the kit, so the
passive corners do not bear on it. The worst read disturb falls at ss_hot,
which only the release form runs.
