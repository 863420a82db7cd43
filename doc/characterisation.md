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
| `pair HIGH LOW` | the two rails of a dual-rail input |
| `overlap STATE` | a precharge state in which current flows through the cell from one input rail to another, standing also for every state that holds it |
| `arrival RAIL ...` | the rails whose late rise during precharge is run before the evaluate edge, in place of every high rail of the clock-arc state |
| `sides RAIL STATE ...` | the side states in which the rail's setup and hold are searched, in place of every other pair resolved either way |
| `previous VECTOR ...` | the vectors whose clocked evaluation comes before a setup or hold run, in place of every pair resolved either way |
| `conditional` | each clock arc holds in its one clockarc state alone, which Liberty gives it as its `when` |
| `constraint_point CLOCK_SLEW RAIL_SLEW` | the one pair of slews, in ns, at which every setup and hold of the cell is searched, in place of the 2 by 2 grid |
| `steady_cycle` | the evaluate-edge tables come from the clocked cycle alone, without the cold start and the late rises; it takes no `arrival` |
| `max_load PF` | the largest load of the clock-arc grid that the cell is characterised at, and its outputs' `max_capacitance`; it must be a load of the grid past its first |

A state is a list of pins and levels, for example `{AH 1 AL 0 BH 1 BL 0}`. Leakage, overlap and capacitance states give the clock its level, and an overlap state gives it the precharge level.

A clock arc without a condition claims the slowest state of the cell, and signoff's `arcs` check looks for that state among every side state that the function allows. For sdl_mcc4_1 without conditions, its decks ran the cell through sequences of input states up to 2.4 us long and had not finished after 15 minutes on eight cores, so its arc list says `conditional`. Each of its clock arcs then carries its one state (a carry generated or killed at bit 0 and propagated to `C4`) as its `when`, and so does the arc's `internal_power`, and each claims that state alone. OpenSTA times with conditional arcs as with any other, since it applies no condition without case analysis, so its delays are those of that state whatever the inputs are.

Signoff's `arcs` check on sdl_mcc4_1 still walks the cell through several hundred clock cycles a deck. With the cell in its own configuration (`signoff run signoff/sdl_mcc4_1_drawn.toml --only arcs -j 6`), it took 1232 s and 94 CPU-minutes at 2c1d391, more than CI's 60 minutes on 2 cores allow, so the cell waits outside the signed library (`signoff/pending`, `plan:cell:sdl_mcc4_1`). These runs at three commits show what each change of the arc list and the Liberty writer did:

| Commit | Change | CPU-minutes | Items failed |
|---|---|---|---|
| e743c63 | conditional clock arcs | 145 | 47 of 174 |
| 5763733 | `steady_cycle`, `max_load 0.02`, overlap leakage from the worst holding state | 87 | 19 of 126 |
| 2c1d391 | energy conditional too | 94 | 20 of 126 |

The 20 items that still fail are of two kinds. The capacitance of the eight G pins reads 6 to 20 fF in signoff at typical and 2.4 to 11 fF at slow, against 0.7 to 1.0 fF in Liberty, because signoff also toggles a G rail where its P pair is resolved low, so that the rail drives the chain and the overlap current through N3 flows during the swing, and the characteriser takes that DC current out. The energy of the four H outputs at slow reads 44.7 fJ in signoff, which takes every load's CV2 out, against 114.2 fJ in Liberty, while for the four L outputs in the mirror state signoff leaves the loads in (138.6 fJ) and they pass.

## What is measured

| Figure | How |
|---|---|
| Clock arcs (5 slews by 5 loads) | The inputs are settled from the start. The clock makes one evaluate and precharge cycle of 2 ns phases with 50 ps edges, then a measured evaluate edge and, 2 ns later, a measured precharge edge, both with the grid slew. The evaluate edge is also run straight from the DC state and 2 ns after each high input rose during precharge, and the table takes the slowest of the three. `arrival` limits the late rise to the rails it names, and `steady_cycle` leaves the cold start and the late rises out. |
| Input arcs (3 by 3) | The clock enters evaluation, and 2 ns later the input rises with the grid slew. |
| Delay and transition | 50% to 50%, and 20% to 80%, of VDD; inputs are straight ramps whose full swing takes the slew divided by 0.6. |
| Side states | Every listed state is run, and each table entry is the slowest state at that point. |
| Load | The grid load on the outputs that move, 1 fF on the others. |
| Energy | Charge from VDD over 1.9 ns after the edge, times VDD, less the VDD power of the new state over the same time. Where the output rises, the charge that its load takes over the window, times VDD, is also taken out, which is C·VDD² once the output has settled. The power of the new state comes from its DC operating point. |
| Pin capacitance | Charge into the pin over its edge and the following 100 ps, over VDD, averaged over rise and fall. Before the current is integrated, the DC current that the pin draws at the same voltage is taken out of it, from a DC sweep of the pin in the same state. |
| Clock pin capacitance | Charge into the clock pin over 1.9 ns after each measured edge, less the clock pin's current at the operating point of the new state, over VDD, averaged over both edges and the grid. |
| Leakage | Power from every source at the DC operating point of each listed leakage and overlap state, the input drivers included. This is also signoff's definition. `cell_leakage_power` is the mean of the leakage states alone. |
| Overlap | Current that the input pins held high drive into the cell at the DC operating point of each overlap state, and the power from every source in that state in fJ/ps. |

The late rises are most of the transients of a cell with many pairs, one for each high rail of each clock-arc state at each grid point. In sdl_mcc4_1 they are 450 of 568 and take 290 of the 532 s that ngspice runs on its schematic netlist at the typical corner on one core. There the rise of G0H or G0L set all 200 evaluate-edge delays of the tables, adding up to 8.0 ps to the clock run, while every other rail added at most 5.8 ps. The whole characterisation took 556 s, and 290 s with `arrival G0H G0L`. Its delay and energy tables were the same, and its rise transitions were up to 0.29 ps (0.3%) faster, because other rails had set a few of them. You name only the rails that set the table, after a run with every rail has shown which they are. On the extracted sdl_mcc4_1 both the cold start and the late rise of G0 were slower than every history that signoff's `arcs` check runs, by up to 8%, so that cell now takes its evaluate tables from the clocked cycle alone (`steady_cycle`, see the carry-chain guide, Timing).

Energy and capacitance do not depend on the window while the cell is settled, because the current that stands in the new state is taken out. Some nodes do not settle within a phase. After a precharge edge, vdd_v of sdl_and2_1 and nf of sdl_cmpg_1 creep up below threshold, and VDD still supplies some 30 nA 2 ns after the edge. The precharge energy therefore grows by about 0.05 fJ from a 1 ns window to the 1.9 ns one, and the energy that these nodes draw after 1.9 ns is not in Liberty. At the slow corner with a 0.4 ns slew and 50 fF, QH of sdl_and2_1 reaches only 1.04 V 1.8 ns after CLKB falls, so the load's charge is taken from the output's swing over the window and not from C·VDD².

## Setup and hold

An SDL gate evaluates while CLKB is low, so every input pair must be resolved before CLKB falls and must stay resolved until CLKB rises. `char/constraints.tcl CELL CORNER` (run by `make char` for sdl_and2_1, sdl_xor2_1 and sdl_mcc4_1) finds both limits for each rail of each pair, and `make lib` writes them into Liberty and the Verilog models. A cell whose arc list has input arcs, such as sdl_cmpg_1, takes its rails as they rise during evaluation and has no setup or hold.

The limit is the knee where the output that must stay low begins to rise. That output is the one whose Liberty function is 0 once the rail has resolved, and it may peak at no more than 0.1 of VDD. Where several outputs must stay low, as in sdl_mcc4_1, the highest of their peaks is taken.

| Figure | Liberty | Definition |
|---|---|---|
| Setup | `setup_falling`, `rise_constraint` | The negative of the latest arrival of the rail's rising 50% point, measured from CLKB's falling 50% point, at which the output that must stay low peaks at no more than 0.1 of VDD. A negative setup means that the rail may arrive after CLKB falls. |
| Hold | `hold_rising`, `fall_constraint` | The earliest time of the rail's falling 50% point (the pair going empty), measured from CLKB's rising 50% point, at which that output still stays at or below 0.1 of VDD. A negative hold means that the pair may go empty before CLKB rises. |

### Histories

The equalised node pair floats while CLKB is high. When another pair resolves during precharge, its edge couples into the node pair through the pass devices, and the pair keeps that charge, so a late rail meets the node pair at a level that depends on what the cell did before. Each rail is therefore run in three kinds of history, with its own pair empty and every other pair resolved high and low, and the table takes the worst of them all:

| History | Before the measured CLKB fall |
|---|---|
| Settled at DC (`dc`) | Every pair at its level from the DC operating point, with CLKB high |
| Cold start (`cold`) | Every pair empty from the DC operating point, as after power-up or a clock stopped in precharge. The other pairs resolve 1 ns before CLKB falls. |
| Clocked (`after_` and the vector's rails) | One evaluation of a previous vector with CLKB low for 1.5 ns, then 2 ns of precharge in which every pair goes empty as CLKB rises and the other pairs resolve 1 ns before CLKB falls |

The previous vectors are every pair resolved either way, four for a two-pair cell, unless the arc list names them with `previous`. Every edge of a history takes 50 ps from 20% to 80%, and the outputs are judged from the measured CLKB fall on, because a previous evaluation raises them before it. The target rail of a hold run resolves with the other pairs.

In the two-pair cells the cold start sets the setups of the A rails and a clocked evaluation those of the B rails, while the holds move by no more than the search's resolution. In sdl_mcc4_1, a clocked evaluation sets the C0 and G rails and the cold start most P rails that have a knee.

### Search

A task is one rail, kind and grid point, and its candidates are every side state in every history, 12 for a two-pair cell and 4 for sdl_mcc4_1. Each round is one ngspice deck that runs one job for each open task in the control language. A job halves the window of one candidate nine times, so it ends within 1.6 ps of the knee and keeps the safe end. It then runs every other candidate once at that knee, or at the window's far end where nothing breaks. When one of them breaks the limit there, the next round searches the one with the highest peak between the window's safe end and that knee, to the same resolution, and checks the rest again. A task ends when no candidate breaks at its knee. That is the earliest knee of all its candidates as long as each peak rises with the offset, and a task that still breaks after as many searches as it has candidates stops with an error.

The first grid point starts from the first side state settled at DC. Every other grid point starts from the candidate that the first point found worst, so that most of its tasks end in one round. The setup window runs from 400 ps before CLKB falls to 400 ps after it, and the hold window from 500 ps before CLKB rises to 300 ps after it, with CLKB low for 1.5 ns. A search stops with an error when the safe end already breaks the limit. The longest time step is 10 ps. In 15 scratch runs of the bench's deck on sdl_xor2_1 at slow (the setup of AH at five offsets in three histories, not kept in the repository), it moved no peak by more than 0.0003 of VDD against 2 ps, less than 0.5 ps of a knee, and ran 2.8 times as fast.

Each output carries 3 fF. The tables are 2 by 2, over the rail's slew (`index_1`) and CLKB's slew (`index_2`), both 0.05 and 0.2 ns from 20% to 80%. The Verilog `$setup` and `$hold` limits are the tables' first entry, at 0.05 ns on both. Every one of these limits of sdl_and2_1 and sdl_xor2_1 is negative. The Verilog standard allows negative limits only in `$setuphold` and `$recrem`, so a simulator that follows it may reject these checks or take them as 0. Icarus Verilog, the only simulator here, ignores timing checks with a warning, and no bench here runs them.

Pair B goes empty at a real cost. While AH is high, the pass gates tie `nqh` and `nql` to the B rails, so a B rail that falls before CLKB rises pulls the high internal node down against its 0.30 um restorer, and the output that must stay low rises. When pair A goes empty, its pass gates only turn off and leave the latch as it is, so no hold knee exists inside the window. In that case the figure is the window's end (a hold of -500 ps), which claims no more than was run. Pair B arriving late with pair A low is harmless for the same reason, and the worst side state is pair A high.

### Figures

Figures at 0.05 ns on both slews, in ps, from `make char` with the characteriser of 3b0b417. A window's end is marked w, a figure set by the cold start c and one set by a clocked evaluation k:

| Cell | Corner | Setup AH | Setup AL | Setup BH | Setup BL | Hold AH | Hold AL | Hold BH | Hold BL |
|---|---|---|---|---|---|---|---|---|---|
| sdl_and2_1 | typ_1p20V_25C | -9.9 c | -12.4 c | -48.2 k | -48.2 k | -500 w | -500 w | -64.2 c | -64.1 |
| sdl_and2_1 | slow_1p08V_125C | -28.9 c | -38.7 c | -55.1 k | -55.8 k | -500 w | -500 w | -89.1 | -87.5 |
| sdl_xor2_1 | typ_1p20V_25C | -11.3 c | -12.1 c | -48.2 k | -47.4 k | -500 w | -500 w | -65.6 | -64.2 k |
| sdl_xor2_1 | slow_1p08V_125C | -34.6 c | -37.7 c | -55.1 k | -55.1 k | -500 w | -500 w | -89.1 | -89.1 |

The Liberty of 70b9ce8, searched settled at DC alone, gave -150.0 ps for AH of sdl_xor2_1 at slow and -59.4 ps for its B rails. With a slow rail the knee moves a long way. At 0.2 ns on the rail, the setup of AH rises to +45 ps for both cells at typical, because the rail must start its ramp well before CLKB falls. Note that Liberty has no arc from an input rail to the outputs of these cells. A pair that arrives after CLKB falls, as a negative setup allows, delays the outputs by more than the clock arc, and OpenSTA does not see that delay.

### Named side states

A rail has two side states for each other pair, so the count grows as a power of two. You can name the side states of a rail with `sides` in the arc list, and the rail is then searched in those alone, each at the four grid points. A side state names both rails of every other pair, resolved, and nothing else, for example `sides AH {BH 1 BL 0}` in a two-pair cell. Choose the states in which the rail's pair reaches an output through the longest path, because a state in which the pair reaches no output gives only the window's end. When an arc list names side states, Liberty says so in a comment above the cell. sdl_and2_1 and sdl_xor2_1 name none and are searched in every side state.

The nine pairs of sdl_mcc4_1 give 256 side states a rail and 36864 searches. On its schematic netlist at the typical corner a search took 11 s on one core on average (36 searches at the first grid point, in one side state for each rail drawn with a fixed seed), so every side state would take about 112 hours. With one named side state for each of the 18 rails, in which the chain above the rail propagates, the 144 searches took 41 minutes (17 s a search, because more of them find a knee). In those states C0 and G0 must resolve 37.5 ps before CLKB falls, while the setups of the other rails lie between -14 and -128 ps. Note that a side state with PkH and GkH both high is no legal input of sdl_mcc4_1 and need not be named.

sdl_mcc4_1 therefore names one side state for each rail, the one in which the rail's pair reaches `C4` through the longest run of the chain, and searches every rail at one point with `constraint_point 0.05 0.05`. Liberty gets 1 by 1 tables (`constraint_1x1`) for the cell, on the slews of the grid's first entry, which is also the point of the Verilog checks.

Its 162 legal vectors would make as many clocked histories, so the arc list names two with `previous`: a carry generated at bit 0 and propagated to `C4`, and one killed there. They are chosen by reasoning, because they leave every carry node pair split one way and then the other before it equalises. The other 160 vectors are not run. With the cold start and the DC-settled history, that is 36 tasks of 4 candidates a corner, and Liberty says so in a comment above the cell. A `previous` vector names both rails of every pair, resolved, and nothing else.

Figures of sdl_mcc4_1 from the same run, in ps, with the marks above:

| Rails | Setup, typ_1p20V_25C | Setup, slow_1p08V_125C | Hold, typ_1p20V_25C | Hold, slow_1p08V_125C |
|---|---|---|---|---|
| `C0H`, `C0L`, `G0H`, `G0L` | +18.6 to +21.6 k | +82.8 to +92.5 k | -101.6 to -103.1 | -144.4 k to -145.3 |
| `G1H` to `G3L` | -28.4 to -71.3 k | -21.1 to -88.5 k | -82.8 to -103.1 | -114.1 to -146.9 |
| `P0H`, `P0L` | -42.0 c, -37.1 c | -400 w | -500 w | -500 w |
| `P1H`, `P1L` | -400 w | -400 w | -500 w | -500 w |
| `P2H`, `P2L` | -103.1 c, -101.6 c | -400 w | -500 w | -500 w |
| `P3H`, `P3L` | -57.8 c, -64.1 c | -273.4 k, -400 w | -500 w | -500 w |

In the Liberty of 70b9ce8, searched settled at DC alone, C0 and G0 needed +6 to +9 ps at typical and +47 to +55 ps at slow, and every P rail but P0 at typical reached the window's end.

### Bench and second method

Signoff runs `bench/constraints.tcl CELL` at both corners (benches `constraints_and2` and `constraints_xor2`, and `constraints_mcc4` under `make drawn`). It reads the cell's setups and holds from the committed Liberty and runs every rail in every side state and every history exactly at its table's first entry. It then runs each figure at a knee 30% short of it, in the side state and history whose peak at the figure is highest, which is the one nearest its knee. Short means moved towards failure by 30% of the figure's size, so a setup of -10 ps is run 13 ps after CLKB falls. It prints these figures:

| Figure | Meaning | Row |
|---|---|---|
| `at_limit_peak` | the highest peak at the limits, settled at DC | `constraints_*_at_limit`, at most 0.1 |
| `history_peak` | the highest peak at the limits after a cold start or a clocked evaluation | `constraints_*_histories`, at most 0.1 |
| `short_least_peak` | the least, over the figures at a knee, of the peak when short | `constraints_*_short`, at least 0.1 |
| `window_bound` | the count of figures at the window's end, which are not run short because nothing breaks there | none |

Figures from signoff's `spec` and `make drawn` in `.ci/run` on a fresh clone of 0c649fc, which ran each short case in every side state and history and took the highest peak. Scratch runs of `signoff sim` with the short case in the worst side state and history alone gave the same figures:

| Bench | Corner | `at_limit_peak` | `history_peak` | `short_least_peak` | `window_bound` |
|---|---|---|---|---|---|
| `constraints_and2` | typ_1p20V_25C | 0.09166 | 0.09943 | 0.1132 | 2 |
| `constraints_and2` | slow_1p08V_125C | 0.09948 | 0.09993 | 0.1199 | 2 |
| `constraints_xor2` | typ_1p20V_25C | 0.09881 | 0.09973 | 0.1124 | 2 |
| `constraints_xor2` | slow_1p08V_125C | 0.09961 | 0.09977 | 0.1209 | 2 |
| `constraints_mcc4` | typ_1p20V_25C | 0.09924 | 0.09998 | 0.103 | 10 |
| `constraints_mcc4` | slow_1p08V_125C | 0.09963 | 0.09997 | 0.1044 | 15 |

A limit sits within the search's resolution of the knee of the history that sets it, so one of the two peaks lies just under 0.1 by design. Against the Liberty of 70b9ce8, searched settled at DC alone, scratch runs of `signoff sim` gave `history_peak` 0.113 and 0.144 (sdl_and2_1, typical and slow) and 0.137 and 0.295 (sdl_xor2_1) with this bench, and 0.206 and 0.118 (sdl_mcc4_1) with the bench of c6d6303, which took a 2 ps step.

`make constraints` checks sdl_xor2_1 at the slow corner by a second method, where the histories move the setups furthest. `bench/constraints_check.tcl` writes its own sources with absolute times for each history and runs one deck for each of nine offsets around the Liberty figure (±24 ps). It measures each offset on the waveforms from CLKB's 50% crossing to the rail's, takes the output that must stay low from the run furthest on the safe side and judges it from the measured CLKB fall on, and interpolates where its peak crosses 0.1 of VDD. A history whose peak stays under the limit over the whole sweep is safe there, and one that breaks throughout the sweep fails the check. The check takes the latest knee of each rail and kind over its points and fails when it lies more than 3 ps from Liberty's, or when no point has a knee. It sweeps the setup of AH in both side states after a cold start and with pair B low settled at DC, the setup of BH with pair A high settled at DC and after a clocked evaluation of AL and BL, and the hold of BH with pair A high settled at DC. Results of the same run:

| Point | Knee of the second method (ps) |
|---|---|
| Setup of AH, pair B high, cold start | -36.2 |
| Setup of AH, pair B low, cold start | -35.2 |
| Setup of AH, pair B low, settled at DC | safe throughout the sweep |
| Setup of BH, pair A high, settled at DC | -59.6 |
| Setup of BH, pair A high, after AL and BL | -55.7 |
| Hold of BH, pair A high, settled at DC | -89.6 |

| Figure | Liberty (ps) | Second method, worst point (ps) | Liberty less second (ps) |
|---|---|---|---|
| Setup of AH | -34.6 | -35.2 | +0.7 |
| Setup of BH | -55.1 | -55.7 | +0.6 |
| Hold of BH | -89.1 | -89.6 | +0.5 |

Every Liberty figure lies on the safe side of the interpolated knee, by less than the search's resolution.

The same target runs `bench/constraints_sta.tcl`, in which OpenSTA times two kit flip-flops on CLK that drive the pairs of one sdl_and2_1 through an inverter each (`tests/cases/constraints_demo.v`). CLKB falls 50 ps after CLK rises (`tests/cases/constraints_demo.sdc`), before the pairs can resolve. The target fails unless a setup is violated, and `tests/constraints.test` also runs it with CLKB falling 600 ps after CLK, where it must fail.

## Overlap current

In sdl_and2_1 the equaliser N3 conducts while CLKB is high. When pair A is resolved low, or resolved high with pair B resolved, current flows from the high rail through the pass gates and N3 into the low rail. It flows from the input drivers, not from the cell's VDD, so it is in the leakage of those states but not in any Liberty energy. The energy bench (Energy per cycle, below) counts it in the input part.

You list these states with `overlap` in the arc list. A listed state stands for every precharge state that holds it, that is, every state with the listed pins at the listed levels and any level on the pins it does not name. A pair that the state names at 0 and 0 must be empty. To cover pair A low whatever pair B does, you can therefore write `overlap {CLKB 1 AH 0 AL 1}` in place of three states. The listed state itself is run with the pins it does not name held low, and its Liberty condition names only its own pins. Because that condition also covers states with more than one source of overlap current, its Liberty leakage is the highest power of the listed state and of every scanned state (below) that holds it. An overlap state that names a pin that is no input fails the arc list.

The characteriser also runs a sample of the other precharge states, in which each pair is empty, high or low. The sample holds every state with one or two pairs resolved and every state with all pairs resolved (`char::scan_resolved` sets the two). For up to three pairs that is every state, and for the nine pairs of sdl_mcc4_1 it is 674 of 19682. The characteriser stops with an error when

- a listed overlap state draws less than 1 µA from its inputs,
- a scanned state that holds a listed overlap state draws less,
- a scanned state that holds none, or a leakage state, draws more.

Each of these operating points is checked, and the error names the first failing state and how many fail.

Each run writes `build/char/NAME/CORNER/overlap.tcl` beside `result.tcl` for the datasheets. It is a script of these commands, which `char::read_overlap` reads back:

| Line | Meaning |
|---|---|
| `cell NAME`, `corner CORNER`, `vdd VOLTS` | what the table belongs to |
| `overlap STATE AMPERES FJ_PER_PS` | an overlap state, its current from the high input pins and its power from every source |
| `dcpin PIN STATE AMPERES` | a pin that draws at least 1 µA DC when high in its capacitance state, and that current |

A cell without overlap states or such pins has only its `cell`, `corner` and `vdd` lines. A pin that draws DC current is also named in a comment above its cell in Liberty.

## Second methods

`char/second.tcl FOLDER` checks the typical Liberty and overlap tables at one point each with decks of its own, and fails when a figure lies outside its bound either way. It writes the comparison to `FOLDER/compare.tcl`.

| Figure | Second method | Bound |
|---|---|---|
| sdl_and2_1 QH `rise_power` and `fall_power` from CLKB, at 50 ps and 3 fF | Its own cycle, the charge from VDD by ngspice's `meas`, the standing power and the output's level from operating points of both states | 1.05 |
| sdl_cmpg_1 CMP power from QH, at 100 ps and 8 fF | Its own deck of the input rising during evaluation, as above | 1.05 |
| sdl_and2_1 overlap current of its first overlap state | The average input current 2 ns after the high pins rose during precharge | 1.02 |
| sdl_and2_1 AL capacitance | The small-signal capacitance at 100 MHz, averaged over nine pin voltages from 0 to VDD | 1.3 |

The rise and fall powers are compared separately, so that a swapped edge fails. The AC average of AL lies about 10% above the transient figure, because the precharged internal nodes are nearly floating and do not follow the DC sweep while the pin moves.

## Equaliser size

N3 shorts `nqh` to `nql` while CLKB is high. A wider N3 brings the two nodes together sooner, but it also passes more overlap current from a resolved input pair into the driving gate's low rail, and it loads CLKB. `bench/n3_sweep.tcl FOLDER` changes only N3's `w` and `l` in `build/extracted/sdl_and2_1.spice` and runs one deck for each size with typical models at 1.2 V and 25 C. The drawn diffusion areas stay those of the 0.30 um device.

The overlap current is taken at the DC operating point with CLKB high, pair A resolved low and every input driven by an ideal source. The equalising time runs from CLKB's 50% rise until `|v(nqh) - v(nql)|` stays under 10 mV, after an evaluation that left `nql` high (AH and BH high) or `nqh` high (AH and BL high), with the pairs empty during precharge as in a chain and 2 fF on each output. A level is the mean of the two nodes. The CLKB column is the charge from the clock source over its rising edge and the following 100 ps, over VDD.

| N3 w (um) | N3 l (um) | Overlap current (uA) | Time to 10 mV, `nql` high (ps) | Time to 10 mV, `nqh` high (ps) | Level at 0.5, 1 and 2 ns, `nql` high (V) | Level at 0.5, 1 and 2 ns, `nqh` high (V) | CLKB charge over VDD (fF) |
|---|---|---|---|---|---|---|---|
| 0.15 | 0.13 | 51.7 | 182 | 177 | 0.390, 0.389, 0.388 | 0.380, 0.380, 0.379 | 5.31 |
| 0.30 | 0.13 | 61.0 | 182 | 178 | 0.417, 0.416, 0.415 | 0.409, 0.409, 0.408 | 5.46 |
| 0.60 | 0.13 | 86.5 | 130 | 127 | 0.468, 0.466, 0.465 | 0.462, 0.461, 0.459 | 5.74 |
| 0.30 | 0.26 | 55.3 | 178 | 175 | 0.429, 0.429, 0.428 | 0.421, 0.420, 0.419 | 5.64 |

From 0.15 to 0.30 um the equalising time stays between 177 and 182 ps, so N3 does not set it in that range, while the overlap current rises by 18%. At 0.60 um the nodes meet about 50 ps sooner, but the overlap current is 42% higher than at 0.30 um. Doubling the length takes 9% off the current for 0.18 fF more on CLKB. The settled level rises with N3's width from 0.38 to 0.47 V, and it drifts by at most 3.1 mV from 0.5 to 2 ns. N7, wired as a diode, takes most of the voltage of the path, but its current climbs steeply as `nqh` falls, so N3's width still moves the overlap current.

N3 stays at 0.30 by 0.13 um. Every size equalises within 0.2 ns, a tenth of the 2 ns precharge phase of the clock arcs. The 50 ps that 0.60 um gains is not worth 25 uA more on the driving gate's pull-down and 0.28 fF more on CLKB. At 0.15 um the overlap current would fall by 9 uA (15%) at the same equalising time, but that change would redraw the cell and has been run at the typical corner only.

The table comes from `tclsh bench/n3_sweep.tcl` on the netlist extracted at commit be2a4f6.

## Energy per cycle

Signoff runs `bench/energy.tcl` at both corners as the bench `energy`, on the netlists that it extracts. The bench runs each SDL cell through every legal evaluation in turn in one transient and splits the energy of a cycle as in the SDL paper's power table (table 2). It runs the nearest kit cell through the same vectors, and it prints every figure as `NAME = VALUE` in fJ a cycle. The stretch rows `energy_*` of `signoff/sdl.toml` carry the main figures into the report, where they gate nothing.

### Activity

A cycle is 2 ns long, with CLKB high (precharge) for the first 1 ns and low for the second. Every edge of the clock and of the inputs takes 50 ps from 20% to 80%, and every output drives 3 fF. Each pair resolves at a fixed time before CLKB falls and goes empty with its 50% point at CLKB's rising 50% point. The first cycle runs the last vector to settle the cell and is not counted.

| Cell | Vectors | Arrival of each pair's 50% point, from CLKB's falling 50% point |
|---|---|---|
| `sdl_and2_1`, `sdl_xor2_1` | all 4, pair A the more significant | A at -200 ps, B at -100 ps |
| `sdl_mcc4_1` | all 162 legal evaluations of `signoff/sdl_mcc4_1.toml` | every P and G pair at -200 ps, C0 at -100 ps |
| `sdl_cmpg_1` | QH high, then QL high | the rail rises 100 ps after CLK rises and falls with CLK |

The vectors come from the `legal` expression of each cell's signoff entry, with the pairs taken in the order of the arc list. Every output must lie within 10% of its rail 100 ps before the end of each evaluation, or the bench stops with an error.

### Split

| Part | Definition |
|---|---|
| Input | Charge that the input sources deliver while their rails rise or stay high, times VDD. A rail that falls or stays low returns its charge to ground. |
| Overlap | Charge that leaves through the low input rails from the 50% point of the first pair that opens an overlap path until CLKB's falling 50% point, times VDD. The paths are the `overlap` states of the arc list. This is the overlap current's share of the input part. |
| Clock | Charge that the clock source delivers while CLKB (CLK for `sdl_cmpg_1`) rises or stays high, times VDD |
| Load | The load capacitance times VDD times each output's rises, sampled at the start of each cycle, at the end of its evaluation and at the start of the next cycle |
| Internal | Charge from VDD times VDD, less the load part. The clock has its own source, so VDD carries no clock charge. |
| Total | Input, internal and clock parts. The load part is printed apart and is not in the total. |

The overlap rate (`*_overlap_fj_per_ps`) is the overlap part over the mean open window (`*_overlap_ps`). You scale the overlap of a block by multiplying each gate's open window, from the first pair that opens a path to its CLKB falling, by this rate. In `sdl_and2_1` and `sdl_xor2_1` every open window holds one path, while in `sdl_mcc4_1` a window holds one path for each bit with P low and one more for bit 0 with P high, about three on average at this activity.

Note that the load part counts a glitch that returns between two samples as internal energy. The kit's AND gate glitches once in four cycles here, when A rises 100 ps before B falls.

### Kit cells

Each kit cell gets the same vectors on single-rail inputs, the high rail of each pair, and an input moves only where the vector changes it, at its pair's arrival time. Signoff extracts the kit cells from the kit's layout for the bench.

| SDL cell | Kit counterpart |
|---|---|
| `sdl_and2_1` | `sg13g2_and2_1` (A, B) |
| `sdl_xor2_1` | `sg13g2_xor2_1` (A, B) |
| `sdl_mcc4_1` | four `sg13g2_a21o_1` in a chain, bit k with A1 on Pk, A2 on the carry below it and B1 on Gk, 3 fF on each carry |
| `sdl_cmpg_1` | none, because a static design has no completion signal to generate |

### Figures

Figures from `signoff sim signoff/sdl.toml energy --corner CORNER` at ed05682 of a helper's clone (the bench as cherry-picked to main in 9109c84 and dc32a38), in fJ a cycle:

| Cell | Corner | Input | Overlap | Internal | Clock | Total | Load | Overlap rate (fJ/ps) | Open window (ps) | Kit total |
|---|---|---|---|---|---|---|---|---|---|---|
| `sdl_and2_1` | typ_1p20V_25C | 15.73 | 10.30 | 10.65 | 8.14 | 34.51 | 4.32 | 0.0687 | 150 | 9.48 |
| `sdl_and2_1` | slow_1p08V_125C | 9.27 | 5.29 | 8.75 | 6.34 | 24.36 | 3.50 | 0.0353 | 150 | 6.60 |
| `sdl_xor2_1` | typ_1p20V_25C | 16.49 | 6.57 | 10.72 | 8.14 | 35.35 | 4.32 | 0.0657 | 100 | 14.01 |
| `sdl_xor2_1` | slow_1p08V_125C | 10.51 | 3.28 | 8.80 | 6.33 | 25.64 | 3.50 | 0.0328 | 100 | 10.16 |
| `sdl_cmpg_1` | typ_1p20V_25C | 2.37 | | 15.13 | 3.19 | 20.69 | 4.32 | | | none |
| `sdl_cmpg_1` | slow_1p08V_125C | 1.86 | | 12.44 | 2.47 | 16.77 | 3.50 | | | none |
| `sdl_mcc4_1` | typ_1p20V_25C | 51.51 | 48.65 | 42.02 | 27.10 | 120.6 | 17.28 | 0.245 | 198.8 | 11.77 |
| `sdl_mcc4_1` | slow_1p08V_125C | 28.66 | 26.51 | 34.85 | 21.11 | 84.63 | 14.00 | 0.133 | 198.8 | 9.44 |

The overlap current carries 31 to 94% of the input energy, and in the carry cell 40% of the total at the typical corner. With these arrivals each SDL cell takes 2.5 to 10 times the energy of its kit counterpart. Each run took 69 s of wall time on one core at either corner, 48 s of it for `sdl_mcc4_1` and 12 to 14 s for its kit chain. The transient's longest step is 50 ps. A scratch run of the carry cell at the typical corner with 10 ps steps and tighter charge tolerances drew 1.2% more charge from VDD and took nearly four times as long.

### Second methods

`make energy` runs `bench/energy_check.tcl` on the bench's log of each corner in `build/signoff/sdl/spec/energy/`, and it fails when a comparison lies outside a factor of 1.2 either way, unless the comparison stands in `signoff/pending`.

| Figure | Second method |
|---|---|
| Clock part | C(CLKB)·VDD², with the clock pin's capacitance from `lib/sdl_CORNER.lib` (C(CLK) for `sdl_cmpg_1`) |
| Overlap part of `sdl_and2_1` and `sdl_xor2_1` | The DC current of each listed overlap state from `build/char/CELL/CORNER/overlap.tcl`, times VDD, over the time between arrivals in which the resolved pairs hold that state |
| Overlap part of `sdl_mcc4_1` | An operating point of its own for each resolved state between arrivals (243 states), with the current that the high inputs drive in, times VDD and that state's time |

The characteriser's table holds one path for each state, which fits the two-pair cells. The paths of the carry chain share equalisers through the bits with P high, so their currents do not add up, and the check runs the cell's own states instead.

Results of `make energy` on the logs above:

| Comparison | typ_1p20V_25C (bench / second) | slow_1p08V_125C (bench / second) |
|---|---|---|
| `sdl_and2_1` clock | 8.14 / 8.19 (0.994) | 6.34 / 6.39 (0.991) |
| `sdl_xor2_1` clock | 8.14 / 8.19 (0.993) | 6.33 / 6.39 (0.990) |
| `sdl_cmpg_1` clock | 3.19 / 3.60 (0.886) | 2.47 / 2.80 (0.882) |
| `sdl_mcc4_1` clock | 27.10 / 27.22 (0.996) | 21.11 / 21.22 (0.995) |
| `sdl_and2_1` overlap | 10.30 / 10.98 (0.938) | 5.29 / 5.24 (1.009) |
| `sdl_xor2_1` overlap | 6.57 / 7.32 (0.898) | 3.28 / 3.50 (0.937) |
| `sdl_mcc4_1` overlap | 48.65 / 44.42 (1.095) | 26.51 / 21.26 (1.247, listed) |

The transient overlap of the two-pair cells lies below the DC figure because the current takes some tens of ps to build up after a pair resolves. The carry cell's overlap at the slow corner misses its bound and stands in `signoff/pending` as `plan:energy:sdl_mcc4_1/overlap/slow_1p08V_125C`. As a path opens, the precharged nodes of the chain behind it drain into the low rail, and that charge is in the transient but in no operating point. `make energy` took 110 s for both corners, most of it in the carry cell's operating points.

## Failures

Each deck runs in its own folder, `build/char/NAME/CORNER/`, with one ngspice thread. A missing or garbled netlist, arc list, waveform or operating point, an ngspice error or a measurement that finds no crossing stops the run with an error, and no Liberty is written.
