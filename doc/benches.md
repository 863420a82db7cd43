# Per-cell benches

These benches run inside `signoff run signoff/sdl.toml` at both corners, each as a `[[bench]]` of that file, and print their figures as `name = number`. The figures land in `build/signoff/sdl/report.json`, from which the datasheets are written, so no bench runs twice. You can run one bench alone with `signoff sim signoff/sdl.toml NAME`.

## Width

`bench/width.tcl` sums the transistor widths of every cell in its extracted netlist, NMOS and PMOS apart, counts the devices, and compares each sum with `cells/sizing.tcl`, where a device of several fingers counts once a finger. The error of a cell is the largest of its NMOS, PMOS and total errors, in percent of the sized width, so that a device extracted as the wrong type shows even where the total agrees. `width.worst_error_pct` is the largest over the cells and feeds the locked row `width_error` (at most 1%).

`sdl_and2_1` is read from the netlist that signoff extracts in the run. The other cells are read from `build/extracted/`, which `signoff extract` writes with the same configuration, because a command bench gets one cell's netlist and `sdl_mcc4_1` is not in the signed library yet.

| Figure | Meaning |
|---|---|
| `CELL_total_um`, `CELL_nmos_um`, `CELL_pmos_um` | total gate width in the extracted netlist (um) |
| `CELL_nmos_count`, `CELL_pmos_count` | devices in the extracted netlist, one a finger |
| `CELL_sized_nmos_count`, `CELL_sized_pmos_count` | fingers in the sizing script |
| `CELL_error_pct` | largest difference from the sizing script (%) |
| `worst_error_pct` | largest over the cells (%) |

The widths below come from `signoff sim signoff/sdl.toml width` on the commit that adds the bench; they are the same at both corners, and every error is 0. The SDL paper's table 3 gives the total width per gate in its 0.6 um process as background.

| Cell | NMOS (um) | PMOS (um) | Total (um) | NMOS / PMOS devices | SDL paper, table 3 (um) |
|---|---|---|---|---|---|
| `sdl_and2_1` | 5.42 | 3.96 | 9.38 | 9 / 6 | 27.9 |
| `sdl_xor2_1` | 5.42 | 3.96 | 9.38 | 9 / 6 | 27.9 |
| `sdl_cmpg_1` | 2.22 | 1.44 | 3.66 | 4 / 3 | |
| `sdl_mcc4_1` | 21.68 | 9.12 | 30.80 | 36 / 24 | |

`tests/width.test` checks the sizing sum of `sdl_and2_1` against a hand sum (NMOS 4 × 0.64 + 0.30 + 4 × 0.64 = 5.42 um, PMOS 1.68 + 2 × 0.84 + 2 × 0.30 = 3.96 um), one device 1.1% over the row and one 0.92% inside it, a restorer read as NMOS, a missing header finger, and netlists that are missing or garbled.
