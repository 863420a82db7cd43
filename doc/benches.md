# Benches

Each bench is a `[[bench]]` of `signoff/sdl.toml`. `signoff run` runs it at `typ_1p20V_25C` and `slow_1p08V_125C` on the netlists that `signoff extract` writes, and keeps the figures it prints (`name = number`) in `build/signoff/sdl/report.json`. You can run one bench alone with `signoff sim signoff/sdl.toml NAME --corner CORNER`, which prints the same figures without signing anything off.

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

The widths below come from `signoff sim signoff/sdl.toml width` at commit 907769a; they are the same at both corners, and every error is 0. The SDL paper's table 3 gives the total width per gate in its 0.6 um process as background.

| Cell | NMOS (um) | PMOS (um) | Total (um) | NMOS / PMOS devices | SDL paper, table 3 (um) |
|---|---|---|---|---|---|
| `sdl_and2_1` | 5.42 | 3.96 | 9.38 | 9 / 6 | 27.9 |
| `sdl_xor2_1` | 5.42 | 3.96 | 9.38 | 9 / 6 | 27.9 |
| `sdl_cmpg_1` | 2.22 | 1.44 | 3.66 | 4 / 3 | |
| `sdl_mcc4_1` | 21.68 | 9.12 | 30.80 | 36 / 24 | |

`tests/width.test` checks the sizing sum of `sdl_and2_1` against a hand sum (NMOS 4 × 0.64 + 0.30 + 4 × 0.64 = 5.42 um, PMOS 1.68 + 2 × 0.84 + 2 × 0.30 = 3.96 um), one device 1.1% over the row and one 0.92% inside it, a restorer read as NMOS, a missing header finger, and netlists that are missing or garbled.

## Delay

`bench/delay.tcl` measures how long each SDL cell takes to evaluate and runs the nearest kit cells on the same bench, so that you can set the two side by side. Every input is a straight ramp with a 20-to-80% slew of 50 ps and every output carries 3 fF, a point of the characteriser's clock-arc grid. Delays are taken from 50% to 50% of VDD.

An SDL gate is timed in two ways. Both end at the output rising, since either rail of an SDL output rises when the gate evaluates.

| Figure | Starts at | Clock of the gate |
|---|---|---|
| `CELL_clkb_OUTPUT_ps` | CLKB falling, 1 ns after every pair resolved | an ideal ramp |
| `CELL_PAIR_OUTPUT_ps` | the rising rail of the pair that resolves last, 1 ns after the other pairs | the CMP of an sdl_cmpg_1 on that pair, whose CLK rose 1.25 ns earlier |

The second figure is the delay of a gate in a chain, where the next gate's CLKB is the CMP of a completion generator on the driving pair, as in the library block. It covers the CMPG's CMP falling into the gate's CLKB and the gate's own evaluation. Each figure is the slowest of the output's clock-arc states in the cell's arc list. sdl_and2_1 and sdl_xor2_1 run every state with CLKB and with each of their pairs last. sdl_mcc4_1 runs the one state of each output that its arc list names, a carry generated (C4H) or killed (C4L) at bit 0 and propagated to C4, with pair G0 last, because a late G0 sets that case.

The kit cells are the nearest single-rail equivalents. Their rise and fall delays compare with the QH and QL figures of the SDL cells (the carry's rise with C4H, its fall with C4L).

| Figure | Kit cells | Starts at | Ends at |
|---|---|---|---|
| `kit_and2_INPUT_EDGE_ps` | sg13g2_and2_1, the other input high | A or B moving | X rising or falling |
| `kit_xor2_INPUT_EDGE_ps` | sg13g2_xor2_1, the slower of the other input low and high | A or B moving | X rising or falling |
| `kit_carry_EDGE_ps` | four sg13g2_a21o_1 as a ripple carry | the generate of bit 0 (B1, with A1 and A2 low) | the carry out of bit 3 |

In the ripple carry, bits 1 to 3 pass their carry from A2 to X with A1 (propagate) high and B1 (generate) low, and each carry drives only the next A2. sdl_and2_1, sdl_xor2_1 and sdl_cmpg_1 come from signoff. sdl_mcc4_1 is not in `library.cells` yet, and the kit cells are not library cells, so the bench reads them from `build/extracted`. `make extract` writes them with `signoff extract`, the kit cells from the kit's layout by `signoff extract signoff/sdl.toml sg13g2_and2_1 sg13g2_xor2_1 sg13g2_a21o_1 --to build/extracted`. All 42 delays run side by side in one transient a corner. The bench exits non-zero when ngspice fails, when a measurement finds no crossing or when an output moves before its input.

### Figures

From `signoff sim signoff/sdl.toml delay --corner CORNER` on commit 5ffb4ee, in ps:

| Cell | Path | typ_1p20V_25C | slow_1p08V_125C |
|---|---|---|---|
| sdl_and2_1 | CLKB to QH | 68.15 | 98.18 |
| sdl_and2_1 | CLKB to QL | 68.12 | 98.14 |
| sdl_and2_1 | pair A through a CMPG to QH | 178.17 | 283.12 |
| sdl_and2_1 | pair A through a CMPG to QL | 178.07 | 282.98 |
| sdl_and2_1 | pair B through a CMPG to QH | 178.47 | 285.18 |
| sdl_and2_1 | pair B through a CMPG to QL | 178.10 | 284.54 |
| sdl_xor2_1 | CLKB to QH | 68.41 | 98.56 |
| sdl_xor2_1 | CLKB to QL | 68.37 | 98.50 |
| sdl_xor2_1 | pair A through a CMPG to QH | 178.38 | 283.45 |
| sdl_xor2_1 | pair A through a CMPG to QL | 178.28 | 283.29 |
| sdl_xor2_1 | pair B through a CMPG to QH | 178.74 | 285.63 |
| sdl_xor2_1 | pair B through a CMPG to QL | 178.67 | 285.51 |
| sdl_mcc4_1 | CLKB to C4H | 140.28 | 218.91 |
| sdl_mcc4_1 | CLKB to C4L | 139.45 | 217.32 |
| sdl_mcc4_1 | pair G0 through a CMPG to C4H | 354.10 | 572.87 |
| sdl_mcc4_1 | pair G0 through a CMPG to C4L | 353.31 | 571.55 |
| sg13g2_and2_1 | A to X rising | 79.06 | 117.96 |
| sg13g2_and2_1 | A to X falling | 70.13 | 100.58 |
| sg13g2_and2_1 | B to X rising | 83.94 | 127.15 |
| sg13g2_and2_1 | B to X falling | 75.23 | 108.25 |
| sg13g2_xor2_1 | A to X rising | 93.70 | 139.18 |
| sg13g2_xor2_1 | A to X falling | 100.35 | 152.42 |
| sg13g2_xor2_1 | B to X rising | 96.33 | 143.90 |
| sg13g2_xor2_1 | B to X falling | 98.52 | 148.63 |
| 4 × sg13g2_a21o_1 | generate of bit 0 to carry out rising | 324.89 | 518.96 |
| 4 × sg13g2_a21o_1 | generate of bit 0 to carry out falling | 373.12 | 584.29 |

From CLKB, an SDL gate evaluates in 68 ps at the typical corner, faster than the kit's and2_1 (70 to 84 ps) and xor2_1 (94 to 100 ps). In a chain the CMPG comes first, and its CMP falls into the 5.7 fF of the gate's CLKB, which adds about 110 ps, so a gate takes 178 ps from its last pair. The carry cell takes 140 ps from CLKB to C4 and 354 ps through a CMPG on G0, against 325 ps (carry rising) and 373 ps (falling) for the four a21o_1. Which pair comes last changes a figure by at most 2.2 ps.

The bench took 38.2 s of ngspice at the typical corner and 35.4 s at the slow one on one core, and `signoff sim` 41.6 s and 38.0 s of wall time. Earlier runs of the same bench on a busier machine took 55.8 s and 52.8 s.

### Second method

`make delay` checks every figure against the Liberty tables at the same point with `bench/delay_check.tcl`, the library's Liberty for the SDL cells and the kit's own (`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib`) for the kit cells. It interpolates within each table's grid and adds arcs as static timing does:

| Figure | Liberty |
|---|---|
| CLKB to an output | the output's `cell_rise` from CLKB |
| A pair through a CMPG | CMP's `cell_fall` from QH or QL at 50 ps into the gate's CLKB capacitance, plus the gate's `cell_rise` from CLKB at CMP's `fall_transition` and 3 fF, the slower of QH and QL |
| Kit gate | `cell_rise` or `cell_fall` of X from the input, the slowest of the arcs whose `when` matches a state that the bench runs |
| Kit carry | bit 0 from B1 when `(!A1 * !A2)`, then bits 1 to 3 from A2 when `!B1`, each loaded by the next A2's capacitance for that edge and the last by 3 fF, each taking the transition of the one before |

A figure passes when it lies within a factor of 1.15 of the Liberty delay either way. The check exits 3 when a figure does not, and 1 when a log, a figure, a table or an arc is missing or garbled. It uses the figures that `signoff run` leaves in `build/signoff/sdl/spec/delay/CORNER/command.log`.

On the logs of the runs above, every SDL figure lies 0.8 to 3.6% below its Liberty delay, because Liberty takes the slowest of three histories before the clock edge. The kit figures lie 0.5 to 8.9% below the kit's Liberty, except B of xor2_1 falling at the slow corner (1.2% above), and the carry departs most. The kit's tables come from the kit's own characterisation, with its own input waveform and netlist, and not from this C-only extraction with straight ramps.

The bound catches a factor of 2 in any figure. It also catches a swapped edge in every SDL figure, because at this point CLKB falling to an output takes 1.58 times as long in Liberty as CLKB rising to it at the typical corner, and 1.72 times at the slow one. Among the kit figures it catches a swapped edge of and2_1 and of the carry. It cannot catch one of xor2_1, whose rise and fall delays differ by 6 to 7% from A and by less than 0.1% from B in the kit's Liberty.
