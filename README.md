# SDL cell library for IHP SG13G2

This library holds dual-rail pseudo-dynamic (SDL) cells for the IHP SG13G2 process at 1.2 V, with a dual-rail domino rival and a static mirror adder for comparison. Every cell is drawn by a Magic Tcl procedure from the kit's device generators in a 7.56 um double-height template (two of the kit's rows), so it abuts the kit's own cells above, below and beside it. The study behind it asks whether SDL is worth carrying on this process, measured on a four-bit adder slice in each style after place, route and extraction.

## Cells

| Cell | Style | Function | Clock | Sites | Area (um2) |
|---|---|---|---|---|---|
| `sdl_and2_1` | SDL | `QH = !CLKB·AH·BH`, `QL = !CLKB·(AL + BL)` | `CLKB` | 8 | 29.03 |
| `sdl_xor2_1` | SDL | `QH = !CLKB·(AH·BL + AL·BH)`, `QL = !CLKB·(AH·BH + AL·BL)` | `CLKB` | 8 | 29.03 |
| `sdl_mcc4_1` (not signed off yet) | SDL | four-bit Manchester carry: `C(k+1) = Pk ? Ck : Gk`, both rails low while `CLKB` is high | `CLKB` | 36 | 130.64 |
| `sdl_cmpg_1` | completion generator | `CMP = !(CLK·(QH + QL))` | `CLK` | 5 | 18.14 |

All four are clean in the kit's DRC, LVS and abutment in all four orientations, give every pin two on-grid access points and keep at least half their Metal2 tracks free, and are characterised at `typ_1p20V_25C` and `slow_1p08V_125C` (`lib/`). The first three are signed off and placed and routed beside kit cells in the library block at a placement density of 0.70, whose timing is in `doc/report.md`. OpenSTA and the Verilog delays do not time an SDL gate whose resolved input pair feeds a gate that still precharges, because the overlap current that the precharging gate draws from that pair is in no Liberty figure, so in the SDL slice `C1` to `C3` and `S1` to `S3` arrive far later than OpenSTA reports and the slice must be timed by simulation (`doc/slice_sdl.md`). `sdl_mcc4_1` passes signoff's drawn and logic checks (`make drawn`), but its Liberty does not yet pass signoff's `arcs` check, which also takes longer than CI allows, so it waits outside the signed library and the block. Every other cell, slice, bench and view of the plan is listed in `signoff/pending` until it exists. The template is described in `doc/template.md`, the characteriser in `doc/characterisation.md`, the carry cell's chain topology in `doc/mcc4.md` and the precharge level bench in `doc/benches.md`.

## Use

You need the tools of the chip machines on `PATH` (Magic 8.3, ngspice, Netgen, KLayout, OpenROAD and OpenSTA, Yosys, Icarus Verilog) and the `signoff` command, which is the project's sign-off tool and comes installed on those machines. The machines also set `PDK_ROOT` (the kit lies in `$PDK_ROOT/ihp-sg13g2`), `FLOW_HOME` (OpenROAD-flow-scripts) and `PYTHON_EXE` (a Python with KLayout's module). `.ci/run` falls back to the folders where the machines keep them and installs the Debian packages that the project uses.

| Command | What it does |
|---|---|
| `make` | draws every cell and checks its abstract, extracts it with `signoff extract` and checks its node balance, characterises it at both corners with the setup and hold of every input rail, writes Liberty and the Verilog specify blocks under `build/`, places and routes the library block, checks its netlist and times it, checks S and FS placements, runs `signoff run signoff/sdl.toml` and writes the datasheets from that run, then runs the second simulations and benches that signoff does not. A second `make` with nothing changed runs only the cheap checks and `signoff run` again |
| `make test` | runs the project's own tests (`tests/all.tcl`), then `make`, then prints `signoff/pending` and the wall time of each step |
| `make tests` | runs only the project's own tests, in a few seconds apart from the orientation check's planted DRC runs |
| `make build/gds/NAME.gds` | draws one cell |
| `make access`, `make balance`, `make offset`, `make density` | check pin access and the Metal2 budget, the balance of the equalised nodes and the offset it leaves, and measure transistor width per area beside kit cells |
| `make drawn` | runs signoff's drawn and logic checks and the planted fault of `sdl_mcc4_1`, which is not in the signed library yet, and its setup and hold bench under `signoff sim`, whose three rows must be met at both corners |
| `make slice` | places and routes the SDL adder slice (`doc/slice_sdl.md`), holds its routed netlist to the hand-written one and runs signoff's drc, lvs and pex on it in a partial run |
| `make orient` | places every cell in N, FN, S and FS beside itself and kit cells and runs the kit's DRC deck on the array |
| `make constraints` | checks the setups of AH and BH and the hold of BH of `sdl_xor2_1` at the slow corner against a second simulation in each history, and runs OpenSTA on a pair that arrives late |
| `make delay`, `make energy` | check the delay and energy benches that `signoff run` ran against Liberty, the kit's for the kit cells, and against DC operating points (`doc/benches.md`, `doc/characterisation.md`) |
| `make fast` | runs the two-load bench at the fast corner (1.32 V, -40 C), which signoff does not cover |
| `make topology` | runs the carry chain's topology decks on the schematic of `sdl_mcc4_1` at the typical corner (`doc/mcc4.md`) |
| `make datasheets` | writes a page and layout picture of each cell into `build/datasheets/` from the last signoff run, its bench logs, Liberty and the overlap tables (`doc/benches.md`, Datasheets) |
| `make update` | copies the rebuilt LEF, Liberty, Verilog, block report and datasheets over the committed files. Run it after a change to a layout, a schematic, the characteriser or the block, then `make` again, because the block and signoff read the committed views and signoff holds them equal to the rebuilt ones |

The test command is `make test`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, each with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `tech/` | the site (`site.lef`), the template and the drawing helpers |
| `cells/` | one folder a cell (schematic, layout procedure, LEF, Verilog, arc list), `sizing.tcl` and the Magic build script |
| `char/` | the characteriser and the Liberty writer |
| `lib/` | the Liberty of each corner, generated |
| `bench/` | ngspice benches that signoff runs, and the scripts that run them again or at the fast corner |
| `block/` | the library block: hand-written netlist, flow configuration, power grid, tracks and timing scripts |
| `signoff/` | the sign-off configuration, the locked specification and the pending list |
| `tests/` | tcltest files, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `scripts/` | shared readers, the ngspice runner and the checks of abstracts, node balance, orientations and density |
| `doc/` | the template, characterisation, carry-chain, bench and slice guides, the design review table, the block timing report, the run-time budget and the generated datasheets (`doc/datasheets/`) |
