# Run-time budget

CI must finish within 60 minutes on a machine of 2 cores. `make test` prints the wall time of each step from `build/times.txt`, and this page records what those steps took against the plan's budget. The library so far holds one cell, so most steps are far inside their share.

## Measured

| Step | Budget on 2 cores | This machine, 8 cores | Pinned to 2 cores |
|---|---|---|---|
| Own tests (`tests/all.tcl`) | | 0.2 s | 0.2 s |
| Layout of every cell, and its LEF and GDS | 2 min | 0.6 s | 0.4 s |
| `signoff extract` of every cell and kit reference | 2 min | inside `signoff run` | inside `signoff run` |
| Characterisation at two corners | 10 min | not built yet | not built yet |
| Four blocks through OpenROAD | 8 min | not built yet | not built yet |
| `signoff run`, benches and planted faults included | 30 min | 17.2 s | 35.7 s |
| Datasheets and report from report.json | 1 min | not built yet | not built yet |
| Whole `.ci/run`, package install included | 60 min | | 39.7 s |

## Runs

The 8-core column is `make test` after `make clean` at commit d010581, on 2026-12-19. The 2-core column is `taskset -c 0,1 bash .ci/run` on a fresh clone of commit 09a5daa, which differs from d010581 only in how `make test` prints its tally, with `HOME` set to an empty folder and `CI=true`, on the same day and machine.

The fault entries take most of the `signoff run` time, because each one copies the project, rebuilds the cell and runs its check again.
