# SDL cell library for IHP SG13G2

This library holds dual-rail pseudo-dynamic (SDL) cells for the IHP SG13G2 process at 1.2 V, with a dual-rail domino rival and a static mirror adder for comparison. Every cell is drawn by a Magic Tcl procedure from the kit's device generators in a 7.56 um double-height template (two of the kit's rows), so it abuts the kit's own cells above, below and beside it. The study behind it asks whether SDL is worth carrying on this process, measured on a four-bit adder slice in each style after place, route and extraction.

## Cells

| Cell | Style | Function during evaluation | Clock | State |
|---|---|---|---|---|
| `sdl_and2_1` | SDL | `QH = AH·BH`, `QL = AL + BL` | `CLKB` | drawn, clean in DRC, LVS and abutment |

Every other cell, slice, bench and view of the plan is listed in `signoff/pending` until it exists. The template is described in `doc/template.md`.

## Use

You need the tools of this machine on `PATH` (Magic 8.3, ngspice, Netgen, KLayout, OpenROAD, Yosys), the kit under `$PDK_ROOT/ihp-sg13g2`, and the `signoff` command, which is the project's sign-off tool.

| Command | What it does |
|---|---|
| `make` | draws every cell, writes its GDS and LEF under `build/`, then runs `signoff run signoff/sdl.toml` |
| `make test` | runs the project's own tests (`tests/all.tcl`), then `make`, then prints `signoff/pending` and the wall time of each step |
| `make build/gds/NAME.gds` | draws one cell |
| `make lef` | copies the rebuilt LEF of every cell over the committed one |

The test command is `make test`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, each with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `tech/` | the site (`site.lef`), the template and the drawing helpers |
| `cells/` | one folder a cell (schematic, layout procedure, LEF, Verilog), `sizing.tcl` and the Magic build script |
| `signoff/` | the sign-off configuration, the locked specification and the pending list |
| `tests/` | tcltest files, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the template guide, the design review table and the run-time budget |
