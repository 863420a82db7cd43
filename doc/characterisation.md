# Characterisation

The library's Liberty comes from the project's own ngspice runs on the netlist that `signoff extract` writes, which is the very netlist that signoff simulates again. `make char` runs one deck for each cell and corner, and `make lib` turns the results into `build/lib/sdl_CORNER.lib` and into the specify blocks of `build/verilog/NAME.v`. `make update` copies both over the committed views in `lib/` and `cells/`, which signoff holds equal to the rebuilt ones.

## Arc lists

Each cell has a short arc list, `cells/NAME/NAME.arcs`, read as a script of these commands:

| Command | Meaning |
|---|---|
| `clock PIN LEVEL` | the clock pin and its level during precharge (`CLKB 1`, `CLK 0`) |
| `inputs PIN ...`, `outputs PIN ...` | the signal pins |
| `function OUTPUT EXPR` | the Liberty function, with the clock in it |
| `clockarc OUTPUT STATE ...` | the settled input states in which the output moves at each clock edge |
| `inputarc INPUT OUTPUT STATE ...` | an input that rises during evaluation and moves the output |
| `capacitance PIN STATE` | the state in which the pin is toggled to measure its capacitance |
| `leakage STATE` | one of exactly three leakage states |

A state is a list of pins and levels, for example `{AH 1 AL 0 BH 1 BL 0}`.

## What is measured

| Figure | How |
|---|---|
| Clock arcs (5 slews by 5 loads) | The inputs are settled from the start. The clock makes one evaluate and precharge cycle of 2 ns phases with 50 ps edges, then a measured evaluate edge and, 2 ns later, a measured precharge edge, both with the grid slew. The evaluate edge is also run straight from the DC state and 2 ns after each high input rose during precharge, and the table takes the slowest of the three. |
| Input arcs (3 by 3) | The clock enters evaluation, and 2 ns later the input rises with the grid slew. |
| Delay and transition | 50% to 50%, and 20% to 80%, of VDD; inputs are straight ramps whose full swing takes the slew divided by 0.6. |
| Side states | Every listed state is run, and each table entry is the slowest state at that point. |
| Load | The grid load on the outputs that move, 1 fF on the others. |
| Energy | Charge from VDD over 1.9 ns after the edge, less the settled supply power of the new state over the same time, less C·VDD² where the output rises. |
| Pin capacitance | Charge into the pin over its edge and the following 100 ps, over VDD, averaged over rise and fall. For the clock pin the charge is taken over 1.9 ns after each measured edge, averaged over the grid. |
| Leakage | Power from every source at the DC operating point of each listed state. |

Each deck runs in its own folder, `build/char/NAME/CORNER/`, with one ngspice thread. A missing or garbled netlist or arc list, an ngspice error or a measurement that finds no crossing stops the run with an error, and no Liberty is written.

## The R4 comparison

`make r4` reads signoff's report and holds the Liberty delay of `CLKB` falling to `QH` rising of `sdl_and2_1` within 1% of signoff's own simulation of the same grid point at both corners. It fails when the report lacks the item or cannot be read.
