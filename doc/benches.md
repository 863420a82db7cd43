# Benches

Each bench is a `[[bench]]` of `signoff/sdl.toml`. `signoff run` runs it at `typ_1p20V_25C` and `slow_1p08V_125C` on the netlists that `signoff extract` writes, and keeps the figures it prints (`name = number`) in `build/signoff/sdl/report.json`. You can run one bench alone with `signoff sim signoff/sdl.toml NAME --corner CORNER`, which prints the same figures without signing anything off. The setup and hold bench is described in `doc/characterisation.md`.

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

From `signoff sim signoff/sdl.toml delay --corner CORNER` on commit 5ffb4ee of a helper's clone, the delay bench as cherry-picked to main in 5af80f9, in ps:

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

## Precharge level

While CLKB is high, the equaliser N3 of each SDL frame shorts the frame's node pair. The header is then off, and with the input pairs empty every pass device is off too, so the pair floats. The SDL paper (section 2) expects the shared nodes to precharge to about VDD/2. `bench/precharge.tcl` measures where each equalised pair settles after each evaluation, and how far it drifts while it floats.

| Cell | Node pairs | Vectors run |
|---|---|---|
| `sdl_and2_1` | `nqh`/`nql` | all 4 legal evaluations |
| `sdl_xor2_1` | `nqh`/`nql` | all 4 |
| `sdl_mcc4_1` | `n1h`/`n1l` to `n4h`/`n4l` | 81 of 162, those with the carry-in low (`C0L` high) |

`sdl_cmpg_1` has no equalised pair. The bench finds the pairs in the netlist as the devices whose gate is the clock and whose two other terminals are inner nets. The vectors are every resolved state of the arc list's pairs that satisfies the cell's `legal` expression in signoff's configuration (`signoff/sdl.toml`, and `signoff/sdl_mcc4_1.toml` for the carry cell), which for the carry cell are the 162 evaluations of its logic list.

### Stimulus

Each cell runs in one deck, its vectors one after the other. `sdl_and2_1` and `sdl_xor2_1` come from the netlist that signoff hands the bench (`$SIGNOFF_NETLIST`). `sdl_mcc4_1` is not in `library.cells`, so signoff does not extract it for the bench, and the bench reads `build/extracted/sdl_mcc4_1.spice`, which `make extract` writes with `signoff extract` under the carry cell's own configuration before `make signoff` runs. Each vector takes a cycle of 6.5 ns.

| Time in the cycle (ns) | Event |
|---|---|
| 0.1 | the vector's high rails rise |
| 0.3 | CLKB falls and the cell evaluates |
| 1.3 | CLKB rises, and the high rails fall on the same edge, as the precharging driver of a chain empties them |
| 1.3 to 6.5 | precharge with every input pair empty |

Every edge is a 50 ps ramp from 0 to VDD from an ideal source. Each output carries 3 fF. The transient takes steps of at most 10 ps.

### Figures

Times are counted from CLKB's 50% rise, and a level is a node's voltage over VDD.

| Figure | Definition |
|---|---|
| `CELL` | The node level furthest from 0.5 at 2 ns, over both nodes of every pair after every vector. 2 ns is the characteriser's precharge phase. The stretch rows `precharge_CELL` hold it to 0.4 to 0.6. |
| `CELL_vI_PAIR_MARK` | The mean level of the pair at 0.5, 1, 2 and 5 ns after vector I (`sdl_and2_1_v3_nqh_nql_2ns`) |
| `CELL_vI_PAIR_settle_ps` | The time after which the two nodes stay within 10 mV of each other |
| `CELL_least_MARK`, `CELL_greatest_MARK` | The least and greatest node level at each mark |
| `CELL_slowest_settle_ps` | The longest time to 10 mV |
| `known_cap_fF`, `known_predicted`, `known_simulated` | The second method, at the typical corner only |

Only the `CELL` figures are rows of the specification, so only they reach `report.json`. The bench prints the others into its log, `build/signoff/sdl/spec/precharge/CORNER/command.log`, and writes both nodes of every pair at every mark, with the node that the evaluation left high and the vector's high rails, as a table to `precharge.md` in the same folder. Vectors are numbered in the order they run, which counts up through the resolved states with the first pair of the arc list as the most significant bit.

The bench stops with an error, and signoff reports the rows as not measured, when ngspice fails or aborts the transient, when a waveform or netlist is missing or garbled, when a pair is still more than 10 mV apart 5 ns into precharge, or when either check of the next section fails.

### Second method

At the typical corner the bench runs the first vector of `sdl_and2_1` again (`AL` and `BL` high, which leaves `nqh` high) with a known capacitor on the node that the evaluation left low. In this run the inputs go empty 0.2 ns before CLKB rises, so that the pair shares charge only within itself. The capacitor is 2·Ch − Cl, where Ch and Cl are the wiring capacitances of the high and the low node to every other net in the extracted netlist, the capacitor between the two aside. Charge sharing then predicts a third of VDD. The bench fails when the level at 2 ns lies more than 0.08 of VDD from that prediction. A capacitor placed on the high node, as a swapped sense would place it, gave 0.49 of VDD in a scratch run, so the bound catches it, and it catches a level off by a factor of 2 either way.

| Ch (fF) | Cl (fF) | Added on `nql` (fF) | Charge sharing (of VDD) | Simulated (of VDD) |
|---|---|---|---|---|
| 1.599 | 1.634 | 1.565 | 0.333 | 0.337 |

The prediction counts wiring alone, and the device capacitances on the nodes are left out. A capacitor sized the same way for two thirds on the high node gave 0.494 of VDD against 0.667 in a scratch run, because the high node loses charge at the edge (see Results), so the bench checks the third only.

For the time to 10 mV, the bench also has ngspice measure the first vector's time with its own `meas` command on the same waveform, and fails when the two differ by more than 1 ps. They agree to 0.1 ps in every cell at both corners. `bench/n3_sweep.tcl` gives an independent deck of `sdl_and2_1` with 2 fF loads (`doc/characterisation.md`, Equaliser size). At N3's drawn size it found 182 and 178 ps and levels of 0.348 and 0.341 of VDD at 0.5 ns with `nql` and `nqh` left high, against 185 and 180 ps and 0.350 and 0.344 here.

### Results

Figures from `signoff run signoff/sdl.toml --only spec -j 1` at commit a49f00b of a helper's clone, the bench as cherry-picked to main in 7f99aee. The levels are the least and greatest node level over every pair and vector.

| Cell | Corner | `CELL` | 0.5 ns | 1 ns | 2 ns | 5 ns | Slowest to 10 mV (ps) |
|---|---|---|---|---|---|---|---|
| `sdl_and2_1` | typ_1p20V_25C | 0.342 | 0.344 to 0.350 | 0.343 to 0.349 | 0.342 to 0.349 | 0.341 to 0.347 | 185 |
| `sdl_and2_1` | slow_1p08V_125C | 0.345 | 0.346 to 0.354 | 0.346 to 0.353 | 0.345 to 0.352 | 0.343 to 0.350 | 340 |
| `sdl_xor2_1` | typ_1p20V_25C | 0.335 | 0.337 to 0.349 | 0.336 to 0.348 | 0.335 to 0.347 | 0.333 to 0.345 | 187 |
| `sdl_xor2_1` | slow_1p08V_125C | 0.337 | 0.339 to 0.352 | 0.338 to 0.351 | 0.337 to 0.350 | 0.335 to 0.348 | 342 |
| `sdl_mcc4_1` | typ_1p20V_25C | 0.298 | 0.299 to 0.421 | 0.298 to 0.421 | 0.298 to 0.421 | 0.298 to 0.420 | 338 |
| `sdl_mcc4_1` | slow_1p08V_125C | 0.296 | 0.297 to 0.436 | 0.297 to 0.422 | 0.296 to 0.422 | 0.296 to 0.421 | 685 |

No cell meets the stretch rows, and every pair precharges to between 0.30 and 0.42 of VDD, about a third, not a half. The drift is small, because the nodes leak slowly once the pass devices are off. From 1 to 5 ns no pair falls by more than 0.0033 of VDD (`sdl_xor2_1` at slow) and no pair of the carry cell by more than 0.0008. The slow corner takes about twice as long to reach 10 mV, and the greatest level of the carry cell at 0.5 ns at slow (0.436) is a pair that has not met yet.

In a two-pair cell, the pair loses charge from its high node at the edge in two ways. The pass device that tied the high node to its high input rail is still on while that rail falls with CLKB's rise, and the node's own restorer, whose gate is the low node, is fully on and ties it to `vdd_v`, which the output pull-ups discharge into N1 and N5 once the header is off. In a scratch run of `sdl_and2_1` with `AH` and `BH` high, the inputs going empty 0.2 ns before CLKB rose raised the level from 0.350 to 0.406 of VDD.

In the carry cell the level depends on the neighbouring pairs, whose bands couple to each other (`doc/mcc4.md`, Node balance). The least levels (0.298 at typical) come from `n2` and `n3` with the l node left high and the chain above them propagating it, for example `n2` in vector 44 (`P0L G0H P1L G1H P2H G2L P3H G3L`). The greatest (0.421) and the slowest to meet (338 ps) come from `n2` and `n3` with the h node left high under a bit that generates, for example `n2` in vector 58 (`P0H G0L P1L G1L P2L G2H P3L G3H`), where bit 1 kills the carry and bit 2 generates one. `n4` stays between 0.353 and 0.404.

### Run time and accuracy

On one core, `signoff sim signoff/sdl.toml precharge --corner CORNER` at a49f00b (main 7f99aee) took 63.2 s at typ_1p20V_25C and 63.0 s at slow_1p08V_125C, and the carry cell takes all but about 6 s of that. Its 81 vectors are a subset because all 162 would take about twice as long. The carry-in reaches only `n1`, through the pass devices that `P0H` opens, as the `G0` rails do through `P0L`, so the subset leaves out only the states in which `n1` takes a high carry-in. A scratch run of all 162 at typical (with a 2 ns evaluate phase) gave the same least and greatest level at every mark within 0.0001 of VDD, and the same slowest time to 10 mV within 1 ps.

The 10 ps step is close to converged. Against a 1 ps step, in scratch runs at typical, the levels of `sdl_and2_1` were 0.0013 of VDD higher and its times to 10 mV 2 ps longer, and on four vectors of the carry cell 0.0012 and up to 4 ps. A 50 ps step ran four times faster but was 0.004 of VDD low and up to 20 ps short.

## Datasheets

`make datasheets` writes one page a cell, `build/datasheets/NAME.md`, for sdl_and2_1, sdl_xor2_1, sdl_cmpg_1 and sdl_mcc4_1, each with a layout picture `NAME.png` beside it. `make` runs it right after `signoff`, because it reads the run that signoff has just left in `build/signoff/sdl/` and runs no bench itself. `make update` copies the pages and pictures over `doc/datasheets/`. You can also point it at another run with `tclsh scripts/datasheets.tcl RUN_FOLDER OUT_FOLDER`.

| Part of a page | Source |
|---|---|
| Run | `run.txt`, which `make signoff` writes beside the report with the commit and command, and the report's version and verdict |
| Function, pins, timing arcs, leakage, setup and hold | `lib/sdl_CORNER.lib` |
| Size | the cell's LEF and `tech/site.lef`, the area from Liberty, and the kit cell's from the kit's LEF and Liberty |
| Transistor width, delay, energy, precharge | `spec/BENCH/CORNER/command.log` of the width, delay, energy and precharge benches in the run |
| Overlap current | `build/char/NAME/CORNER/overlap.tcl` from the characteriser |
| Signoff rows | the value that `report.json` keeps for every spec row naming the cell |
| Open items | the rows of `signoff/pending` whose key names the cell |
| Picture | `build/gds/NAME.gds`, drawn layers only, by `scripts/datasheet_picture.py` with KLayout's module under `$PYTHON_EXE` |

The nearest kit cell stands beside the size, delay and energy figures: sg13g2_and2_1 and sg13g2_xor2_1 beside the two gates, four sg13g2_a21o_1 beside the carry cell, and none beside sdl_cmpg_1. Beside CLKB to an output stands the slower of the kit cell's inputs for the same edge of X.

A Liberty file that the run read must have the hash that the report gives it. A run with `--only spec` reads no Liberty, so the file must then be the one of the run's commit. The generator stops with an error, and leaves no page, when a file, a bench log, a figure, a Liberty group or an overlap state that a page needs is missing or garbled, or when the width figures differ between the corners. A bench that the run does not hold also stops it, unless `signoff/pending` lists `plan:bench:BENCH`, and the page then gives that reason in place of the figures. Signoff runs a command bench only when a spec row reads one of its figures, so the delay bench has stretch rows on its CLKB figures for the datasheets.

The pages in `doc/datasheets/` come from `.ci/run` on a fresh clone of commit 0c649fc, whose `make test` ran `signoff run signoff/sdl.toml` whole and then `make datasheets` in 5.9 s. `tests/datasheets.test` checks a page of a small run of its own by hand and runs the generator on missing and garbled inputs.
