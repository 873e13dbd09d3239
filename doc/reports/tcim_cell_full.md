<!-- ---------------------------------------------------------------------
     tcim_cell_full.md  release-form sign-off of the bitcell and row encoder
     --------------------------------------------------------------------- -->

# tcim_cell_full run of tcim_bitcell and tcim_rowenc

## 1. Run

`signoff run signoff/tcim_cell_full.toml` was run once outside CI on the
committed sizes and layout, at the eleven corners of the release form and
with 40 mismatch samples at each of tt_cold, tt and tt_hot. It ended in
SIGNOFF PASS. DRC, LVS and extraction passed for all six cells, and faults
(a) and (c) were caught by the write-trip and truth-table rows. The whole run
took 13 minutes on eight cores, beside a run of tcim_cell.

## 2. Specification rows

The rows were measured on the extracted cells, as in the table below, which
the run wrote. The last three rows are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold static noise margin, smaller butterfly lobe | at least 220 | 428.59 | mV | ff_hot | 428.59 | 525.58 | met |
| hold static noise margin, smaller butterfly lobe, over local mismatch | at least 220 | 429.21 | mV | tt_hot sample 14 | 429.21 | 502.5 | met |
| bitline voltage at which the cell flips, other bitline at VDD | at least 150 | 266.6 | mV | sf_cold | 266.6 | 413.81 | met |
| bitline voltage at which the cell flips, other bitline at VDD, over local mismatch | at least 150 | 277.8 | mV | tt_cold sample 31 | 277.8 | 385.02 | met |
| largest storage-node excursion during a ternary read | at most 60 | 38.757 | mV | ss_hot | 24.944 | 38.757 | met |
| largest storage-node excursion during a ternary read, over local mismatch | at most 60 | 35.896 | mV | tt_hot sample 26 | 28.203 | 35.896 | met |
| rows of the eight-row input-weight table decoded wrong | at most 0 | 0 |  | tt | 0 | 0 | met |
| rows of the eight-row input-weight table decoded wrong, over local mismatch | at most 0 | 0 |  | tt_cold sample 1 | 0 | 0 | met |
| bitcell bounding box | at most 20 | 18.965 | um2 | the bounding box of tcim_bitcell | 18.965 | 18.965 | met (stretch) |
| fastest LP or LN edge, 10 to 90%, on the row loads of the 8x8 and the 16x16 | at least 200 | 246.06 | ps | ff_hot | 246.06 | 397.8 | met |
| largest storage-node excursion of a row's first cells under the encoder's edges | at most 60 | 20.711 | mV | fs_hot | 14.649 | 20.711 | met |
| rise of LP or LN at the far cell over VMID in a 0 read of a whole row | at most 20 | 11.683 | mV | ss_cold | 11.683 | 11.683 | met |

The fastest edge at ff_cold is 249.4 ps. The least margin of a 0 product in
the truth bench is 94.9 mV at ss_cold, and 206 mV over the 120 mismatch
samples.

## 3. Corners

The release form holds every crossing of process and temperature, slow and
cold (ss_cold) and fast and hot (ff_hot) among them. The passive corners were
crossed against the transistors once more in a scratch configuration, run
with `--only spec` outside CI: ss at -40 C with the fast resistor and
capacitor corners, and ff at 125 C with the slow ones, beside ss_hot, ff_cold
and tt. Every row held, and the figures at the two crossed corners equal
those of ss_cold and ff_hot to the last digit, because neither block holds a
kit resistor or capacitor and the extracted wiring does not follow those
corners.
