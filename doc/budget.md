# Run-time budget

CI must finish within 60 minutes on a machine of 2 cores. `make test` prints the wall time of each step from `build/times.txt`, and this page records what those steps took against the plan's budget. The library holds three cells and one block so far, so every step is far inside its share.

## Measured

The first column is `taskset -c 0,1 bash .ci/run` on a fresh clone of commit 5dc00ca, with `HOME` set to an empty folder, `CI=true` and nothing else in the environment but `PATH`, `PDK_ROOT`, `FLOW_HOME` and `PYTHON_EXE`. Other simulations ran on the machine's other cores at the same time, so the figures are on the slow side. `JOBS` is 2, so characterisation runs two decks at a time, the block flow two threads and the orientation check two DRC passes at once. The second column is `make all` run again in the same clone with nothing changed (commit 1a9ccaa, two cells then).

| Step | Budget on 2 cores | `.ci/run` | Second `make all` |
|---|---|---|---|
| Own tests (`tests/all.tcl`) | | 91.6 s | |
| Layout of every cell, and its LEF and GDS | 2 min | 1.9 s | 0.0 s |
| Pin access and Metal2 budget | | 0.3 s | 0.1 s |
| `signoff extract` of every cell | 2 min | 7.1 s | 0.0 s |
| Node balance, offset and density | | 2.9 s | 0.3 s |
| Characterisation at two corners | 10 min | 255.6 s | 0.0 s |
| Liberty, specify blocks and second methods | | 4.2 s | 0.0 s |
| Blocks through OpenROAD (the library block so far) | 8 min | 106.4 s | 0.0 s |
| Routed-netlist comparison and OpenSTA at both corners | | 0.7 s | 0.0 s |
| Path simulation and block report | | 94.0 s | 0.0 s |
| S and FS placements under the kit's DRC | | 112.5 s | 0.0 s |
| `signoff run`, benches and planted faults included | 30 min | 125.3 s | 105.4 s |
| Second method of the unresolved bench, both corners | | 20.9 s | 23.0 s |
| Two-load bench at the fast corner | | 19.5 s | 0.0 s |
| Datasheets and report from report.json | 1 min | not built yet | |
| Whole `.ci/run`, package install included | 60 min | 14 min 9 s | 2 min 9 s |

Characterisation takes about 85 s of the two cores for each cell and both corners, so the eleven cells of the plan would take about 16 minutes on 2 cores if each cost what these do. The carry cell will cost far more as the characteriser stands: it runs an operating point for every precharge state of the cell's pairs, each empty, high or low, which is 9 states for the two pairs of `sdl_and2_1` but about 20,000 for the nine pairs of `sdl_mcc4_1`, so the characteriser must sample those states before that cell is added. The own tests spend most of their time in the orientation check's planted DRC runs.
