# Run-time budget

CI must finish within 60 minutes on a machine of 2 cores. `make test` prints the wall time of each step from `build/times.txt`, and this page records what those steps took against the plan's budget. The library holds four cells so far, three of them signed off, one block and four per-cell benches.

## Measured

Each column is `taskset -c 0,1 bash .ci/run` on a fresh clone, with `HOME` set to an empty folder, `CI=true` and nothing else in the environment but `PATH`, `PDK_ROOT`, `FLOW_HOME` and `PYTHON_EXE`. `JOBS` is 2, so characterisation runs two decks at a time, the block flows two threads and the orientation check two DRC passes at once. The run at 61bf97b adds the width, delay, energy and precharge benches to `signoff run`, the delay and energy checks, the datasheets, the SDL slice through the flow (`make slice`) and the carry cell's setup and hold bench in `make drawn`, and characterises `sdl_mcc4_1` on its clocked cycle up to 20 fF. Nothing else ran on the machine's eight cores during it. The same run at d94ec43, without the slice and the carry cell's setup and hold bench, took 42 min 32 s while other jobs shared the machine.

| Step | Budget on 2 cores | 61bf97b | c6b9a39 |
|---|---|---|---|
| Own tests (`tests/all.tcl`) | | 64.2 s | 54.8 s |
| Layout of every cell, and its LEF and GDS | 2 min | 2.5 s | 2.5 s |
| Pin access and Metal2 budget | | 2.3 s | 1.3 s |
| `signoff extract` of every cell and of the kit cells the benches run | 2 min | 6.0 s | 5.8 s |
| Node balance, carry chain topologies, offset and density | | 18.4 s | 14.4 s |
| Characterisation, setup and hold at two corners | 10 min | 1249.2 s | 1277.5 s |
| Liberty, specify blocks and second methods | | 6.5 s | 6.0 s |
| Blocks through OpenROAD (the library block) | 8 min | 74.5 s | 61.6 s |
| The SDL slice through OpenROAD, its netlist and signoff's drawn checks (`make slice`) | | 115.8 s | not built yet |
| Routed-netlist comparison and OpenSTA at both corners | | 0.5 s | 0.4 s |
| Path simulation and block report | | 55.8 s | 47.8 s |
| S and FS placements under the kit's DRC | | 166.1 s | 162.5 s |
| `signoff run`, benches and planted faults included | 30 min | 253.5 s | 98.4 s |
| Datasheets from report.json | 1 min | 4.6 s | not built yet |
| `make drawn`: signoff's drawn and logic checks of `sdl_mcc4_1` and its setup and hold bench | | 174.6 s | 95.7 s |
| Unresolved bench, constraint checks and the fast-corner bench | | 60.8 s | 63.4 s |
| Delay and energy checks against Liberty and operating points | | 118.3 s | not built yet |
| Whole `.ci/run`, package install included | 60 min | 39 min 47 s | 31 min 37 s |

## Benches

Inside `signoff run`, the spec check ran the four benches and the setup and hold benches of `sdl_and2_1` and `sdl_xor2_1` at both corners in 243 s at 61bf97b, two at a time. One corner of each bench on one core, from `signoff sim signoff/sdl.toml NAME --corner CORNER` on a quieter machine (`doc/benches.md`, `doc/characterisation.md`):

| Bench | Typical (s) | Slow (s) | Most of it |
|---|---|---|---|
| `width` | under 1 | under 1 | |
| `delay` | 42 | 38 | one transient of all 42 delays |
| `energy` | 70 | 69 | the 162 evaluations of `sdl_mcc4_1` (48 s) |
| `precharge` | 63 | 63 | the 81 vectors of `sdl_mcc4_1` (55 to 66 s) |

`make energy` adds 118 s after `signoff run` at 61bf97b, mostly the 243 operating points of the carry cell's overlap check, and the carry cell's setup and hold bench adds about 90 s to `make drawn`.

## Characterisation per cell

Wall time of each deck, two decks at a time on the two cores, as `char/characterise.tcl` and `char/constraints.tcl` print it. At 61bf97b `sdl_mcc4_1` runs its evaluate edge on the clocked cycle alone and stops its load grid at 20 fF (`doc/mcc4.md`), so its clock arcs take 40 transients a corner in place of 150.

| Cell | Pairs | Clock arcs, typical (s) | Clock arcs, slow (s) | Setup and hold, typical (s) | Setup and hold, slow (s) | Run |
|---|---|---|---|---|---|---|
| `sdl_and2_1` | 2 | 69 | 67 | 183 | 190 | 61bf97b |
| `sdl_xor2_1` | 2 | 74 | 76 | 232 | 235 | 61bf97b |
| `sdl_cmpg_1` | input arcs | 20 | 22 | none | none | 61bf97b |
| `sdl_mcc4_1` | 9 | 196 | 198 | 465 | 460 | 61bf97b |
| `sdl_and2_1` | 2 | 62 | 59 | 168 | 174 | c6b9a39 |
| `sdl_xor2_1` | 2 | 68 | 64 | 219 | 222 | c6b9a39 |
| `sdl_cmpg_1` | input arcs | 16 | 14 | none | none | c6b9a39 |
| `sdl_mcc4_1` | 9 | 274 | 269 | 479 | 458 | c6b9a39 |

The two-pair cells search every rail in every side state at four grid points (64 searches a corner). `sdl_mcc4_1` searches its 18 rails in one named side state each at one point (36 searches). Most of the carry cell's clock-arc time is now its 674 overlap operating points and not its transients.

## The eleven cells

Projected from the run at 61bf97b, the plan's eleven cells would cost about 115 minutes of a core in characterisation: 9 minutes for each two-pair SDL or domino cell (`sdl_and2_1`, `sdl_xor2_1`, `sdl_or2_1`, `dom_and2_1`, `dom_xor2_1`), 22 for each cell the size of the carry chain (`sdl_mcc4_1`, `sdl_ggp4_1`, `dom_mcc4_1`), and about 5 for `sdl_cmpg_1`, `cmos_fa_1` and `dual_in_1` together, if the last two cost what the clock arcs of a two-pair cell do and have no setup and hold. That is 58 minutes on 2 cores, which alone fills the budget. Signoff's `arcs` check adds more, because it took 94 minutes of a core for `sdl_mcc4_1` alone at 2c1d391 (`doc/characterisation.md`), which is why that cell waits outside the signed library. The eleven-cell library therefore needs cheaper setup and hold searches and a cheaper `arcs` check for the wide cells before it fits in CI on 2 cores. The three signed cells, the four benches, the slice's layout and the checks of the carry cell fit with 20 minutes to spare.

## The SDL slice testbench

A prototype of the SDL slice's testbench walks the 256 operand pairs in one transient at each corner (`doc/slice_sdl.md`, Prototype testbench). On the RC extraction of the routed slice, with the two corners side by side on the two cores, it takes about 33 minutes, more than the 20 that CI has left at 61bf97b. With a C-only extraction it takes about 8 minutes, and the two extractions agree on the wrong sums, within 1.5% on the least margin and the slowest pair and within 0.004 of VDD on the wrong rail peaks. A larger time step halves the cost of the RC run at typical, and two ngspice threads save only 5%.
