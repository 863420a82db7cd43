# Run-time budget

CI must finish within 60 minutes on a machine of 2 cores. `make test` prints the wall time of each step from `build/times.txt`, and this page records what those steps took against the plan's budget. The library holds two cells and one block so far, so every step is far inside its share.

## Measured

The column is `taskset -c 0,1 bash .ci/run` on a fresh clone of commit 7cb2a88, with `HOME` set to an empty folder, `CI=true` and nothing else in the environment but `PATH`, `PDK_ROOT`, `FLOW_HOME` and `PYTHON_EXE`. `JOBS` is 2, so characterisation runs two decks at a time, the block flow two threads and the orientation check two DRC passes at once.

| Step | Budget on 2 cores | Pinned to 2 cores |
|---|---|---|
| Own tests (`tests/all.tcl`) | | 64.9 s |
| Layout of every cell, and its LEF and GDS | 2 min | 0.8 s |
| Pin access and Metal2 budget | | 0.2 s |
| `signoff extract` of every cell | 2 min | 2.2 s |
| Node balance, offset and density | | 1.1 s |
| Characterisation at two corners | 10 min | 114.8 s |
| Liberty and specify blocks | | 0.6 s |
| Blocks through OpenROAD (the library block so far) | 8 min | 81.7 s |
| Routed-netlist comparison and OpenSTA at both corners | | 0.5 s |
| Path simulation and block report | | 33.0 s |
| S and FS placements under the kit's DRC | | 58.5 s |
| `signoff run`, benches and planted faults included | 30 min | 78.5 s |
| R4 comparison and second simulation of the unresolved bench | | 1.4 s |
| Two-load bench at the fast corner | | 11.8 s |
| Datasheets and report from report.json | 1 min | not built yet |
| Whole `.ci/run`, package install included | 60 min | 7 min 35 s |

Characterisation takes about 57 s of the two cores for each cell and both corners, so the eleven cells of the plan would take about 11 minutes on 2 cores if each cost what these two do; the carry cell, with many more side states, will cost more. The own tests spend most of their time in the orientation check's planted DRC runs (about 50 s).
