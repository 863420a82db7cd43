# Run-time budget

CI must finish within 60 minutes on a machine of 2 cores. `make test` prints the wall time of each step from `build/times.txt`, and this page records what those steps took against the plan's budget. The library holds two cells and one block so far, so every step is far inside its share.

Characterisation grows with the cells, at about 11 s of one core for each cell and corner (two cells at two corners took 44 s with two decks at a time), so the eleven cells of the plan should take about 4 minutes on 2 cores. The block flow took 45 s for 19 instances on 2 cores.

## Measured

| Step | Budget on 2 cores | This machine, 8 cores | Pinned to 2 cores |
|---|---|---|---|
| Own tests (`tests/all.tcl`) | | 0.9 s | 0.6 s |
| Layout of every cell, and its LEF and GDS | 2 min | 1.0 s | 0.6 s |
| `signoff extract` of every cell | 2 min | 1.2 s | 0.9 s |
| Characterisation at two corners | 10 min | 48.5 s | 44.4 s |
| Liberty and specify blocks | | 0.3 s | 0.3 s |
| Blocks through OpenROAD (the library block so far) | 8 min | 50.9 s | 44.8 s |
| Routed-netlist comparison | | 0.0 s | 0.0 s |
| OpenSTA at both corners | | 0.2 s | 0.2 s |
| Path simulation and block report | | 13.4 s | 12.8 s |
| `signoff run`, benches and planted faults included | 30 min | 14.4 s | 31.7 s |
| R4 comparison | | 0.2 s | 0.1 s |
| Second simulation of the unresolved bench | | 0.8 s | 0.6 s |
| Datasheets and report from report.json | 1 min | not built yet | not built yet |
| Whole `.ci/run`, package install included | 60 min | | 2 min 19 s |

## Runs

Both columns come from commit 8ea9f69 on 2026-12-19. The 8-core column is `make test` after `make clean` in the working tree. The 2-core column is `taskset -c 0,1 bash .ci/run` on a fresh clone, with `HOME` set to an empty folder and `CI=true`. Characterisation runs two decks at a time (`JOBS` is 2) and the block flow two threads, so both take about the same time on either machine.

The fault entries take most of the `signoff run` time, because each one copies the project, rebuilds the cell and runs its check again.
