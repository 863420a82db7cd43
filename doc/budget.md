# Run-time budget

CI must finish within 60 minutes on a machine of 2 cores. `make test` prints the wall time of each step from `build/times.txt`, and this page records what those steps took against the plan's budget. The library holds two cells so far, so every step is far inside its share. Characterisation grows with the cells, at about 12 s of one core for each cell and corner (two cells at two corners took 48 s with two decks at a time).

## Measured

| Step | Budget on 2 cores | This machine, 8 cores | Pinned to 2 cores |
|---|---|---|---|
| Own tests (`tests/all.tcl`) | | 0.6 s | 0.7 s |
| Layout of every cell, and its LEF and GDS | 2 min | 0.8 s | 1.1 s |
| `signoff extract` of every cell | 2 min | 1.2 s | 1.2 s |
| Characterisation at two corners | 10 min | 48.4 s | 48.0 s |
| Liberty and specify blocks | | 0.3 s | 0.3 s |
| Routed-netlist comparison and OpenSTA | | 0.2 s | 0.2 s |
| Blocks through OpenROAD (the library block so far) | 8 min | 52.2 s | 49.4 s |
| `signoff run`, benches and planted faults included | 30 min | 12.7 s | 25.4 s |
| R4 comparison | | 0.1 s | 0.1 s |
| Datasheets and report from report.json | 1 min | not built yet | not built yet |
| Whole `.ci/run`, package install included | 60 min | | 80 s |

## Runs

Both columns come from commit bf920a9 on 2026-12-19. The 8-core column is `make test` after `make clean` in the working tree. The 2-core column is `taskset -c 0,1 bash .ci/run` on a fresh clone, with `HOME` set to an empty folder and `CI=true`. Characterisation runs two decks at a time in both (`JOBS` is 2), so it takes the same time on either machine.

The fault entries take most of the `signoff run` time, because each one copies the project, rebuilds the cell and runs its check again.
