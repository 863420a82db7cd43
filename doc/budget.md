# Run-time budget

CI must finish within 60 minutes on a machine of 2 cores. `make test` prints the wall time of each step from `build/times.txt`, and this page records what those steps took against the plan's budget. The library holds four cells so far, three of them signed off, one block and four per-cell benches.

## Measured

Each column is `taskset -c 0,1 bash .ci/run` on a fresh clone, with `HOME` set to an empty folder, `CI=true` and nothing else in the environment but `PATH`, `PDK_ROOT`, `FLOW_HOME` and `PYTHON_EXE`. `JOBS` is 2, so characterisation runs two decks at a time, the block flows two threads and the orientation check two DRC passes at once. The run at 0c649fc searches every setup and hold over the DC-settled, cold and clocked histories (the characterisation guide, Setup and hold), runs every constraint in every history in the setup and hold benches, and moves the second method of `make constraints` to sdl_xor2_1 at slow with its own decks for each history. Only light work shared the machine's other six cores during it, and nothing else ran during the run at 61bf97b.

| Step | Budget on 2 cores | 0c649fc | 61bf97b |
|---|---|---|---|
| Own tests (`tests/all.tcl`) | | 79.5 s | 64.2 s |
| Layout of every cell, and its LEF and GDS | 2 min | 2.9 s | 2.5 s |
| Pin access and Metal2 budget | | 1.4 s | 2.3 s |
| `signoff extract` of every cell and of the kit cells the benches run | 2 min | 5.1 s | 6.0 s |
| Node balance, carry chain topologies, offset and density | | 16.7 s | 18.4 s |
| Characterisation, setup and hold at two corners | 10 min | 1339.4 s | 1249.2 s |
| Liberty, specify blocks and second methods | | 6.1 s | 6.5 s |
| Blocks through OpenROAD (the library block) | 8 min | 68.1 s | 74.5 s |
| The SDL slice through OpenROAD, its netlist and signoff's drawn checks (`make slice`) | | 97.1 s | 115.8 s |
| Routed-netlist comparison and OpenSTA at both corners | | 0.4 s | 0.5 s |
| Path simulation and block report | | 46.5 s | 55.8 s |
| S and FS placements under the kit's DRC | | 150.3 s | 166.1 s |
| `signoff run`, benches and planted faults included | 30 min | 357.7 s | 253.5 s |
| Datasheets from report.json | 1 min | 5.9 s | 4.6 s |
| `make drawn`: signoff's drawn and logic checks of `sdl_mcc4_1` and its setup and hold bench | | 414.7 s | 174.6 s |
| Unresolved bench, constraint checks and the fast-corner bench | | 192.2 s | 60.8 s |
| Delay and energy checks against Liberty and operating points | | 134.8 s | 118.3 s |
| Whole `.ci/run`, package install included | 60 min | 48 min 49 s | 39 min 47 s |

The histories cost 90 s of characterisation, because a 10 ps time step pays for most of them, but 104 s more in `signoff run`, 240 s more in `make drawn` and 115 s more in `make constraints`, where the setup and hold benches and the second method run every history. After 0c649fc the benches run each short case only in the side state and history whose peak at the figure is highest, and the second method takes a 2 ps step in place of 1 ps. On two cores of a shared machine, the carry cell's bench then took 222 s under `signoff sim` for both corners against about 330 s, the two-pair benches 36 and 45 s, and `make constraints` 84 s against 155 s, with the same bench figures and knees within 0.1 ps. `make char` now also starts the carry cell's four decks first, the longest, so that the two cores finish together; at 0c649fc both cores ended on its two setup and hold decks.

## Benches

Inside `signoff run`, the spec check ran the four benches and the setup and hold benches of `sdl_and2_1` and `sdl_xor2_1` at both corners in 243 s at 61bf97b, two at a time. One corner of each bench on one core, from `signoff sim signoff/sdl.toml NAME --corner CORNER` on a quieter machine (`doc/benches.md`, `doc/characterisation.md`):

| Bench | Typical (s) | Slow (s) | Most of it |
|---|---|---|---|
| `width` | under 1 | under 1 | |
| `delay` | 42 | 38 | one transient of all 42 delays |
| `energy` | 70 | 69 | the 162 evaluations of `sdl_mcc4_1` (48 s) |
| `precharge` | 63 | 63 | the 81 vectors of `sdl_mcc4_1` (55 to 66 s) |

`make energy` adds 118 s after `signoff run` at 61bf97b, mostly the 243 operating points of the carry cell's overlap check. At 0c649fc the setup and hold benches run every constraint in every history, which took `signoff run` from 253.5 to 357.7 s and `make drawn`, where the carry cell's bench runs in four histories at both corners side by side, from 174.6 to 414.7 s.

## Characterisation per cell

Wall time of each deck, two decks at a time on the two cores, as `char/characterise.tcl` and `char/constraints.tcl` print it. At 0c649fc each two-pair cell searches 32 tasks a corner (every rail, kind and grid point) over 12 candidates (two side states in six histories), and `sdl_mcc4_1` 36 tasks over 4 candidates (its named side state in four histories). At 61bf97b the two-pair cells ran 64 searches a corner and `sdl_mcc4_1` 36, each settled at DC.

| Cell | Pairs | Clock arcs, typical (s) | Clock arcs, slow (s) | Setup and hold, typical (s) | Setup and hold, slow (s) | Run |
|---|---|---|---|---|---|---|
| `sdl_and2_1` | 2 | 63 | 60 | 252 | 243 | 0c649fc |
| `sdl_xor2_1` | 2 | 60 | 57 | 213 | 211 | 0c649fc |
| `sdl_cmpg_1` | input arcs | 15 | 15 | none | none | 0c649fc |
| `sdl_mcc4_1` | 9 | 197 | 192 | 551 | 501 | 0c649fc |
| `sdl_and2_1` | 2 | 69 | 67 | 183 | 190 | 61bf97b |
| `sdl_xor2_1` | 2 | 74 | 76 | 232 | 235 | 61bf97b |
| `sdl_cmpg_1` | input arcs | 20 | 22 | none | none | 61bf97b |
| `sdl_mcc4_1` | 9 | 196 | 198 | 465 | 460 | 61bf97b |

Most of the carry cell's clock-arc time is its 674 overlap operating points and not its transients.

## The eleven cells

Projected from the run at 61bf97b, the plan's eleven cells would cost about 115 minutes of a core in characterisation: 9 minutes for each two-pair SDL or domino cell (`sdl_and2_1`, `sdl_xor2_1`, `sdl_or2_1`, `dom_and2_1`, `dom_xor2_1`), 22 for each cell the size of the carry chain (`sdl_mcc4_1`, `sdl_ggp4_1`, `dom_mcc4_1`), and about 5 for `sdl_cmpg_1`, `cmos_fa_1` and `dual_in_1` together, if the last two cost what the clock arcs of a two-pair cell do and have no setup and hold. That is 58 minutes on 2 cores, which alone fills the budget. Signoff's `arcs` check adds more, because it took 94 minutes of a core for `sdl_mcc4_1` alone at 2c1d391 (`doc/characterisation.md`), which is why that cell waits outside the signed library. The eleven-cell library therefore needs cheaper setup and hold searches and a cheaper `arcs` check for the wide cells before it fits in CI on 2 cores. The three signed cells, the four benches, the slice's layout and the checks of the carry cell fit with 11 minutes to spare at 0c649fc.

## The SDL slice testbench

A prototype of the SDL slice's testbench walks the 256 operand pairs in one transient at each corner (`doc/slice_sdl.md`, Prototype testbench). On the RC extraction of the routed slice, with the two corners side by side on the two cores, it takes about 33 minutes, more than the 11 that CI has left at 0c649fc. With a C-only extraction it takes about 8 minutes, and the two extractions agree on the wrong sums, within 1.5% on the least margin and the slowest pair and within 0.004 of VDD on the wrong rail peaks. A larger time step halves the cost of the RC run at typical, and two ngspice threads save only 5%.
