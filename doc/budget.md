# Run-time budget

CI must finish within 60 minutes on a machine of 2 cores. `make test` prints the wall time of each step from `build/times.txt`, and this page records what those steps took against the plan's budget. The library holds four cells so far, three of them signed off, and one block.

## Measured

The first column is `taskset -c 0,1 bash .ci/run` on a fresh clone of commit c6b9a39, with `HOME` set to an empty folder, `CI=true` and nothing else in the environment but `PATH`, `PDK_ROOT`, `FLOW_HOME` and `PYTHON_EXE`. It characterises and checks `sdl_mcc4_1` beside the three signed cells. `JOBS` is 2, so characterisation runs two decks at a time, the block flow two threads and the orientation check two DRC passes at once. The second column is the same run at commit 5dc00ca, with two cells and no setup and hold searches.

| Step | Budget on 2 cores | c6b9a39 | 5dc00ca |
|---|---|---|---|
| Own tests (`tests/all.tcl`) | | 54.8 s | 91.6 s |
| Layout of every cell, and its LEF and GDS | 2 min | 2.5 s | 1.9 s |
| Pin access and Metal2 budget | | 1.3 s | 0.3 s |
| `signoff extract` of every cell | 2 min | 5.8 s | 7.1 s |
| Node balance, carry chain topologies, offset and density | | 14.4 s | 2.9 s |
| Characterisation, setup and hold at two corners | 10 min | 1277.5 s | 255.6 s |
| Liberty, specify blocks and second methods | | 6.0 s | 4.2 s |
| Blocks through OpenROAD (the library block so far) | 8 min | 61.6 s | 106.4 s |
| Routed-netlist comparison and OpenSTA at both corners | | 0.4 s | 0.7 s |
| Path simulation and block report | | 47.8 s | 94.0 s |
| S and FS placements under the kit's DRC | | 162.5 s | 112.5 s |
| `signoff run`, benches and planted faults included | 30 min | 98.4 s | 125.3 s |
| Signoff's drawn and logic checks of `sdl_mcc4_1` (`make drawn`) | | 95.7 s | |
| Unresolved bench, constraint checks and the fast-corner bench | | 63.4 s | 40.4 s |
| Datasheets and report from report.json | 1 min | not built yet | |
| Whole `.ci/run`, package install included | 60 min | 31 min 37 s | 14 min 9 s |

The precharge bench came after these runs. It adds about 63 s of a core at each corner to `signoff run` (`doc/benches.md`), and `signoff run signoff/sdl.toml --only spec -j 1` at a49f00b took 222 s with it.

## Characterisation per cell

Wall time of each deck in the run at c6b9a39, two decks at a time on the two cores, as `char/characterise.tcl` and `char/constraints.tcl` print it.

| Cell | Pairs | Clock arcs, typical (s) | Clock arcs, slow (s) | Setup and hold, typical (s) | Setup and hold, slow (s) |
|---|---|---|---|---|---|
| `sdl_and2_1` | 2 | 62 | 59 | 168 | 174 |
| `sdl_xor2_1` | 2 | 68 | 64 | 219 | 222 |
| `sdl_cmpg_1` | input arcs | 16 | 14 | none | none |
| `sdl_mcc4_1` | 9 | 274 | 269 | 479 | 458 |

The two-pair cells search every rail in every side state at four grid points (64 searches a corner). `sdl_mcc4_1` searches its 18 rails in one named side state each at one point (36 searches), and runs the late-rise history for `G0` only (`doc/characterisation.md`), yet it costs 25 minutes of a core over both corners against 9 for a two-pair cell.

## The eleven cells

Projected from these figures, the plan's eleven cells would cost about 126 minutes of a core in characterisation: 9 minutes for each two-pair SDL or domino cell (`sdl_and2_1`, `sdl_xor2_1`, `sdl_or2_1`, `dom_and2_1`, `dom_xor2_1`), 25 for each cell the size of the carry chain (`sdl_mcc4_1`, `sdl_ggp4_1`, `dom_mcc4_1`), and about 6 for `sdl_cmpg_1`, `cmos_fa_1` and `dual_in_1` together, if the last two cost what the clock arcs of a two-pair cell do and have no setup and hold. That is 63 minutes on 2 cores, which alone overruns the budget. Signoff's `arcs` check adds more, because it took 121 minutes of a core for `sdl_mcc4_1` alone (`doc/characterisation.md`), which is why that cell waits outside the signed library. The eleven-cell library therefore needs cheaper setup and hold searches and a cheaper `arcs` check for the wide cells before it fits in CI on 2 cores. The three signed cells and the checks of the carry cell fit with 28 minutes to spare.
