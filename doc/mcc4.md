# Carry chain of sdl_mcc4_1

`sdl_mcc4_1` is a four-bit Manchester carry chain (SDL paper, section 4) in which every bit is one SDL frame (SDL paper, section 2, figure 1). Each bit has its own header P1 on CLKB feeding its own `vdd_v`, a cross-coupled restorer pair P3/P4 on its node pair, an equaliser N3 that shorts the pair while CLKB is high, two output inverters and the precharge pull-downs N1 and N5 on the outputs. The output rails are the inverted nodes, so `CkH` is the inverse of `nkh` and `CkL` the inverse of `nkl`.

The chain is one unbroken run of four stages. Where `PkH` is high, the node pair of bit k takes the pair below it (the carry-in rails at bit 0), and where `PkL` is high it takes the generate rails, the h node from `GkL` and the l node from `GkH`. A carry generated at bit 0 therefore passes through up to four series pass devices to the n4 pair, with no buffer between, and every pair is restored and equalised.

| Bit | Node pair | Where `PkH` is high (h / l) | Where `PkL` is high (h / l) | Restorer | Equaliser | Outputs |
|---|---|---|---|---|---|---|
| 0 | `n1h` / `n1l` | `C0L` / `C0H` | `G0L` / `G0H` | P3_1, P4_1 | N3_1 | `C1H`, `C1L` |
| 1 | `n2h` / `n2l` | `n1h` / `n1l` | `G1L` / `G1H` | P3_2, P4_2 | N3_2 | `C2H`, `C2L` |
| 2 | `n3h` / `n3l` | `n2h` / `n2l` | `G2L` / `G2H` | P3_3, P4_3 | N3_3 | `C3H`, `C3L` |
| 3 | `n4h` / `n4l` | `n3h` / `n3l` | `G3L` / `G3H` | P3_4, P4_4 | N3_4 | `C4H`, `C4L` |

Every bit is sized alike, with L = 0.13 um throughout. The header and the output pull-ups are half those of `sdl_xor2_1` (see Extracted cell).

| Device | Role | W (um) |
|---|---|---|
| P1 | header on CLKB | 0.84, 2 fingers |
| P3, P4 | restorers | 0.30 |
| P2, P5 / N2, N4 | output inverters | 0.42 / 0.64 |
| N1, N5 | output pull-downs on CLKB | 0.64 |
| N3 | equaliser | 0.30 |
| N6 to N9 | pass devices | 0.64 |

The cell is drawn, extracted and characterised, and passes signoff's drawn and logic checks (`make drawn`). Its Liberty does not yet agree with signoff's `arcs` check (`doc/characterisation.md`, Arc lists), so it is not yet in the signed library or the library block, and `signoff/pending` says why.

## Ports

| Pin | Direction | Function |
|---|---|---|
| `C0H`, `C0L` | input | carry-in pair |
| `GkH`, `GkL` (k = 0 to 3) | input | generate pair of bit k |
| `PkH`, `PkL` (k = 0 to 3) | input | propagate pair of bit k |
| `CLKB` | input | precharge while high, evaluate while low |
| `CkH`, `CkL` (k = 1 to 4) | output | carry pair out of bit k - 1, both low in precharge |

The input rule is that of every SDL gate: each pair is empty or resolved while CLKB is high and resolved before it falls. `PkH` and `GkH` must never be high together, because the chain then takes the carry from below and ignores the generate. `signoff/sdl_mcc4_1.toml` states the rule as the cell's `legal` expression, with the 162 legal evaluations as its logic vectors, because random vectors are almost never legal for nine pairs. `scripts/mcc_vectors.tcl` writes that file.

## Layout

The cell is 36 sites (17.28 um) wide, four bits on a 4.32 um pitch. Each bit is the frame of `sdl_xor2_1` (`tech/frame.tcl`: lower half, restorers, straps and node risers) with two spare sites on its right. Four `sg13g2_a21o_1` take 28 sites of a single-height row (13.44 um, 50.8 um2), against 130.64 um2 here.

The tree of each bit is two NMOS diffusions in the upper half, in the same place as the XOR2 tree.

| Column (x in the bit, um) | 0.255 | 0.765 | 1.275 | 2.565 | 3.075 | 3.585 |
|---|---|---|---|---|---|---|
| Net | carry in, h | `nkh` | `GkL` | carry in, l | `nkl` | `GkH` |

The gates between them are `PkH`, `PkL`, `PkH` and `PkL` from left to right. `PkH` joins its gates on a bar under the tree and `PkL` on a bar over it, because the two bars would cross under the tree.

The carry leaves each bit on two Metal1 bands that never cross. `nkh` runs over the tree, 0.22 um under the VSS rail, to the first column of the next bit, and `nkl` runs under the tree to the next bit's fourth column. Each column between the bands therefore has only the tree row for its pin, and the G pins widen into the gap between the diffusions and into the spare sites to give two points at y = 6.30. The P pins are bars at y = 5.46, under the lower band. Every pin has at least two on-grid Via1 points, and 20 of the 36 Metal2 tracks are free (`make access`). CLKB has pads in every bit, joined across the bit edges.

## Node balance

The bands give the two nodes of a pair different neighbours. `nkh` lies beside the VSS rail and over the `PkL` gates, and `nkl` beside the P pins and the `G(k+1)L` pin of the next bit. The totals of each pair agree within 6% (`make balance`, largest 4265 against 4028 aF for `n3h` and `n3l`), and so do the couplings to CLKB, to `vdd_v` and to the outputs, within 20 aF or 10%. 42 of the 79 comparisons fail, however. They are the couplings to VSS, to the G, P and C0 rails and between neighbouring node pairs, and the VDD coupling of `n1h` and `n1l`, which is 4 aF past its bound. No mirror image can match these while the chain runs one way. The failure is listed in `signoff/pending` as `plan:balance:sdl_mcc4_1`. `make offset` simulates the cell at typical with every input low and finds each pair within 2.7 mV at the end of the CLKB fall, against 1.7 mV for `sdl_and2_1`.

## Timing

The delays come from the characterised Liberty in `lib/` at commit 5763733, and the setups and holds from `make char` with the characteriser of 3b0b417, at a 0.05 ns CLKB slew and 3 fF on the output. Each clock arc holds in the one state that the arc list names for it, a carry generated or killed at bit 0 and propagated to `C4`.

| Figure | Typical | Slow |
|---|---|---|
| CLKB falling to `C4H` rising (ps) | 135 | 215 |
| CLKB falling to `C4H` rising, 20 fF (ps) | 368 | 592 |
| Setup of `C0` and `G0` rails (ps) | +19 to +22 | +83 to +93 |
| Setup of `G1` to `G3` rails (ps) | -28 to -71 | -21 to -89 |
| Hold of `C0` and `G` rails (ps) | -83 to -103 | -114 to -147 |

A positive setup means that the rail must rise before CLKB falls. Each setup and hold is the worst over the rail's named side state settled at DC, after a cold start and after a clocked evaluation of either vector of the arc list's `previous` (the characterisation guide, Setup and hold). A clocked evaluation sets the C0 and G rails. `make drawn` runs the setup and hold bench of `bench/constraints.tcl` on the cell under `signoff sim` (`constraints_mcc4` in `signoff/sdl_mcc4_1_drawn.toml`) and holds its three rows at both corners: in `.ci/run` on a fresh clone of 0c649fc the highest peak at the limits is 0.09924 of VDD at typical and 0.09963 at slow settled at DC, and 0.09998 and 0.09997 in the other histories, and 30% short of the figures at a knee it reaches at least 0.103 and 0.104. The P rails reach the end of their search window (setup -400 ps, hold -500 ps) except `P0`, `P2` and `P3` at typical, where the cold start sets them (-37 to -103 ps), and `P3H` at slow (-273 ps). Pin capacitance is 0.8 to 1.0 fF on the C and G rails, 2.4 to 2.6 fF on the P rails, which gate two pass devices each, and 18.9 fF on CLKB, four times a frame's.

The output pull-ups are half those of `sdl_xor2_1`, so the delay grows fast with load. At the slow corner with 50 fF, `C4H` had not settled when the 2 ns evaluate phase of the characteriser ended, so the next precharge edge started from a lower level and its delay read 22% short of signoff's. The arc list therefore stops the load grid at 20 fF (`max_load 0.02`), which is also the outputs' `max_capacitance`, and you should keep the carry outputs local.

The evaluate tables come from the clocked cycle alone (`steady_cycle`). Signoff's `arcs` check at e743c63 measured each evaluate delay 1 to 2 ps above the characteriser's clocked cycle, while the cold start from the DC state and a late rise of G0 2 ns before the edge were slower than anything signoff runs:

| Point | Clocked cycle (ps) | Signoff (ps) | Cold start (ps) | Late G0 (ps) |
|---|---|---|---|---|
| `C3L`, typical, 200 ps slew, 1 fF | 125.5 | 127.0 | 135.1 | 138.4 |
| `C2H`, slow, 100 ps slew, 1 fF | 150.1 | 152.3 | 159.3 | 162.0 |
| `C3H`, slow, 200 ps slew, 8 fF | 361.3 | 364.4 | 373.3 | 377.4 |

A block whose clock stops in precharge long enough for the nodes to reach their DC levels, or whose G0 pair resolves late in precharge, can therefore evaluate up to 8% later than Liberty says. The two-pair cells keep all three histories in their tables.

## Extracted cell

The first layout carried the sizes of `sdl_xor2_1` (P1 1.68 um in two fingers, P2 and P5 0.84 um). Its extracted netlist met the function but not the library's limit on a rail that must stay low. With every input settled long before CLKB fell and a carry generated at bit 0 or taken from `C0` and propagated to `C4`, `C2L`, `C3L` and `C4L` reached 0.11, 0.18 and 0.20 of VDD at typical, and `C4L` 0.24 at slow. The schematic gives only 0.088, because the bands add capacitance to every node of the chain. The nodes of the far pairs start low at the end of precharge (`n4h` and `n4l` at 0.18 and 0.19 V), so both output pull-ups conduct as `vdd_v` comes up, until the chain has split the pair.

These widths were then scaled in copies of that extracted netlist, in scratch runs that are not part of the repository, with CLKB falling in 50 ps and 3 fF on every output.

| Change | `C4L` peak, typical | `C4L` peak, slow | CLKB to `C4H`, slow (ps) |
|---|---|---|---|
| none | 0.200 | 0.235 | 153 |
| restorers 0.50 um | 0.138 | | |
| pass devices 0.96 um | 0.133 | | |
| both of these | 0.090 | 0.106 | 143 |
| pass devices 1.28 um, restorers 0.60 um | | 0.066 | 134 |
| header and output pull-ups halved | 0.072 | 0.083 | 250 |

Only the last change fits the layout as drawn, so the cell takes it. Drawn and extracted, `C4L` peaks at 0.065 of VDD at typical and 0.077 at slow, and CLKB to `C4H` takes 139 ps at typical and 242 ps at slow with 3 fF, against 89 and 153 ps before. Wider pass devices and restorers would buy back the delay but need a taller tree row, and so a new upper half of the frame.

## Alternatives

The slowest case is a carry generated at bit 0 and propagated to `C4` with nothing generated between (`G0H` and `P0L` high, `P1H` to `P3H` high, `G1` to `G3` low, `C0` low). The chosen chain was weighed against four alternatives on that case, each as its own deck at the typical corner:

| Variant | Change from the chosen chain |
|---|---|
| `chosen` | none, the cell's own schematic |
| `broken_after_1` | bit 2 takes the output rails of bit 1 instead of the n2 pair, `C2L` on the h side and `C2H` on the l side |
| `ripple` | every bit from 1 up takes the output rails of the bit below, a ripple of four SDL carry gates |
| `restorers_2_4` | the n1 and n3 pairs keep their equaliser but lose P3 and P4 |
| `wide_pass` | the four pass devices of every bit are 0.96 um wide |

Figures measured by `make topology` at 017b211, on the sizes above:

| Variant | CLKB to `C4H` (ps) | CLKB to `C1H` (ps) | `C4L` peak (of VDD) | Energy from VDD (fJ) | Killed, CLKB to `C4L` (ps) |
|---|---|---|---|---|---|
| `chosen` | 117.3 | 101.8 | 0.021 | 55.1 | 117.3 |
| `broken_after_1` | 131.6 | 97.2 | 0.236 | 62.0 | 131.6 |
| `ripple` | 196.6 | 105.4 | 0.383 | 69.1 | 196.6 |
| `restorers_2_4` | 115.7 | 87.7 | 0.023 | 53.3 | 115.7 |
| `wide_pass` | 110.1 | 100.0 | 0.014 | 57.3 | 110.1 |

The unbroken chain with restorers on every pair is chosen for these reasons:

- Breaking the chain makes `C4H` slower and lets the rail that must stay low rise. At the end of precharge the pairs behind the break sit at 0 V, because `C2L` and `C2H` are held low by N1 and N5 of bit 1 and reach them through the pass devices. When CLKB falls, both nodes of each of those pairs start from 0 V and nothing separates them until `C2` resolves, so both outputs of bits 2 and 3 rise as `vdd_v` comes up. `C4L` peaks at 0.24 of VDD with one break and 0.38 with a break after every bit, well over the 0.1 of VDD that the library's setup and hold limits allow a rail that must stay low. In the unbroken chain the same pairs are tied through the chain to `G0L` and `G0H` from the start of evaluation.
- Leaving out the restorers of n1 and n3 saves only 1.6 ps on `C4H`. The high node of each of those pairs is then pulled up only through nMOS pass devices, so `n1l` and `n3l` reach only 0.80 V by 2.9 ns, the output inverters of `C1L` and `C3L` still conduct, and VDD supplies 0.88 uA at 2.9 ns against 0.17 nA in the chosen chain. That current flows for as long as the cell evaluates, although the energy of the 2 ns window is 1.8 fJ lower.
- Wider pass devices are the fastest variant on this case, 7.2 ps ahead with a lower `C4L` peak, for 2.2 fJ more. The layout has no room for them, however. The tree row of each bit lies between the band that carries `nkh` over it and the band that carries `nkl` under it (see Layout), and a 0.96 um device would reach 0.16 um into the upper band. Each P rail of a bit also drives two pass gates, so its gate width would grow from 1.28 um to 1.92 um, a load that this bench, with P and G from ideal sources, does not see. The cell keeps 0.64 um.

The killed case (`G0L` high instead of `G0H`) gives `C4L` exactly the delay that the generated case gives `C4H`, and its `C4H` peak matches the generated case's `C4L` peak, in every variant. With `P0H` low the carry-in is cut off, and the rest of the stimulus and every bit are mirror images of the generated case.

## Running the bench

You run the bench with `make topology`, which calls `tclsh bench/mcc4_topology.tcl build/topology`. The runner runs each deck of `bench/mcc4_topology/` with `ngspice -b` in its own folder under `build/topology`, one at a time on one thread, and prints the table above with the killed case's `C4H` peak as a last column. It takes about 20 s on one core. The runner fails with a message on a missing deck or include, a failed ngspice run, and a missing or garbled figure in a log.

| File | Contents |
|---|---|
| `stimulus.sp` | sources, loads, transient and `.meas` lines that every deck includes |
| `chosen.sp`, `broken_after_1.sp`, `ripple.sp`, `restorers_2_4.sp`, `wide_pass.sp` | one deck a variant |
| `mcc4_bit.sp` | one bit as drawn (`mcc4_bit`, pass width as a parameter) and without restorers (`mcc4_bit_bare`) |
| `mcc4_chain.sp`, `mcc4_broken_after_1.sp`, `mcc4_ripple.sp`, `mcc4_restorers_2_4.sp`, `mcc4_wide_pass.sp` | each variant's four bits and how they are joined |

Each deck runs two instances of its variant, one with the carry generated at bit 0 and one with it killed there, each on its own supply and with 3 fF on every output. The inputs hold their levels from the start, and CLKB falls from 1.00 to 1.05 ns and rises from 3.00 to 3.05 ns. The transient runs to 4 ns at a 5 ps step, in `mos_tt` at 1.2 V and 25 C. The decks name the models as `cornerMOSlv.lib`, which ngspice finds through the kit's `.spiceinit` that the runner copies into each folder.

| Figure | Definition |
|---|---|
| Delay | CLKB falling 50% to the output rising 50% |
| `C4L` peak | highest `C4L` from 1 to 3 ns, over VDD |
| Energy | VDD times the charge from the generating instance's supply from 1 to 3 ns. The charge that the input sources deliver is not counted. |

The chosen deck runs the cell's own `cells/sdl_mcc4_1/sdl_mcc4_1.cdl`, whose M devices the runner writes out as subcircuit calls because the kit's devices are subcircuits in ngspice. Beside it, the deck runs the unbroken chain built from `mcc4_bit.sp`, the bit from which the alternatives are built, and the runner fails if its `C4H` delay differs from the cell's by more than 0.1 ps. At 017b211 the two agree to within 0.001 ps. If you change a device of the cell, change `mcc4_bit.sp` to match, because the alternatives are only comparable with the cell while the two agree. The runner also measures the chosen `C4H` delay a second time from a `wrdata` waveform with the characteriser's crossing code (`char/measure.tcl`) and fails if it is more than 1 ps from the `.meas` figure. The two agree to within 0.001 ps.

The same decks at a 1 ps step moved no delay by more than 0.2 ps, no peak by more than 0.0004 of VDD and no energy by more than 0.1 fJ, but took four times as long (64 s against 16 s on one core), so the bench keeps 5 ps.
