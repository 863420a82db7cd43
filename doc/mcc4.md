# Carry chain of sdl_mcc4_1

`sdl_mcc4_1` is a four-bit Manchester carry chain (SDL paper, section 4) in which every bit is one SDL frame (SDL paper, section 2, figure 1). Each bit has its own header P1 on CLKB feeding its own `vdd_v`, a cross-coupled restorer pair P3/P4 on its node pair, an equaliser N3 that shorts the pair while CLKB is high, two output inverters and the precharge pull-downs N1 and N5 on the outputs. The output rails are the inverted nodes, so `CkH` is the inverse of `nkh` and `CkL` the inverse of `nkl`.

The chain is one unbroken run of four stages. Where `PkH` is high, the node pair of bit k takes the pair below it (the carry-in rails at bit 0), and where `PkL` is high it takes the generate rails, the h node from `GkL` and the l node from `GkH`. A carry generated at bit 0 therefore passes through up to four series pass devices to the n4 pair, with no buffer between, and every pair is restored and equalised.

| Bit | Node pair | Where `PkH` is high (h / l) | Where `PkL` is high (h / l) | Restorer | Equaliser | Outputs |
|---|---|---|---|---|---|---|
| 0 | `n1h` / `n1l` | `C0L` / `C0H` | `G0L` / `G0H` | P3_1, P4_1 | N3_1 | `C1H`, `C1L` |
| 1 | `n2h` / `n2l` | `n1h` / `n1l` | `G1L` / `G1H` | P3_2, P4_2 | N3_2 | `C2H`, `C2L` |
| 2 | `n3h` / `n3l` | `n2h` / `n2l` | `G2L` / `G2H` | P3_3, P4_3 | N3_3 | `C3H`, `C3L` |
| 3 | `n4h` / `n4l` | `n3h` / `n3l` | `G3L` / `G3H` | P3_4, P4_4 | N3_4 | `C4H`, `C4L` |

Every bit is sized alike, with L = 0.13 um throughout.

| Device | Role | W (um) |
|---|---|---|
| P1 | header on CLKB | 1.68, 2 fingers |
| P3, P4 | restorers | 0.30 |
| P2, P5 / N2, N4 | output inverters | 0.84 / 0.64 |
| N1, N5 | output pull-downs on CLKB | 0.64 |
| N3 | equaliser | 0.30 |
| N6 to N9 | pass devices | 0.64 |

## Alternatives

The slowest case is a carry generated at bit 0 and propagated to `C4` with nothing generated between (`G0H` and `P0L` high, `P1H` to `P3H` high, `G1` to `G3` low, `C0` low). The chosen chain was weighed against four alternatives on that case, each as its own deck at the typical corner:

| Variant | Change from the chosen chain |
|---|---|
| `chosen` | none, the cell's own schematic |
| `broken_after_1` | bit 2 takes the output rails of bit 1 instead of the n2 pair, `C2L` on the h side and `C2H` on the l side |
| `ripple` | every bit from 1 up takes the output rails of the bit below, a ripple of four SDL carry gates |
| `restorers_2_4` | the n1 and n3 pairs keep their equaliser but lose P3 and P4 |
| `wide_pass` | the four pass devices of every bit are 0.96 um wide |

Figures measured by `make topology` at 9911864, with the bench of this page added:

| Variant | CLKB to `C4H` (ps) | CLKB to `C1H` (ps) | `C4L` peak (of VDD) | Energy from VDD (fJ) | Killed, CLKB to `C4L` (ps) |
|---|---|---|---|---|---|
| `chosen` | 80.8 | 64.9 | 0.088 | 68.8 | 80.8 |
| `broken_after_1` | 81.9 | 62.5 | 0.400 | 76.0 | 81.9 |
| `ripple` | 103.4 | 69.7 | 0.522 | 83.1 | 103.4 |
| `restorers_2_4` | 79.2 | 60.2 | 0.102 | 73.8 | 79.2 |
| `wide_pass` | 73.4 | 63.4 | 0.061 | 70.7 | 73.4 |

The unbroken chain with restorers on every pair is chosen for these reasons:

- Breaking the chain buys no speed at `C4H` and lets the rail that must stay low rise. At the end of precharge the pairs behind the break sit at 0 V (0.99 ns in `broken_after_1`), because `C2L` and `C2H` are held low by N1 and N5 of bit 1 and reach them through the pass devices. When CLKB falls, both nodes of each of those pairs start from 0 V and nothing separates them until `C2` resolves, so both outputs of bits 2 and 3 rise as `vdd_v` comes up (`C3L` reaches 0.37 of VDD). `C4L` peaks at 0.40 of VDD with one break and 0.52 with a break after every bit, well over the 0.1 of VDD that the library's setup and hold limits allow a rail that must stay low. In the unbroken chain the same pairs are tied through the chain to `G0L` and `G0H` from the start of evaluation.
- Leaving out the restorers of n1 and n3 saves only 1.6 ps on `C4H`. The high node of each of those pairs is pulled up only through nMOS pass devices, so `n1l` and `n3l` reach only 0.79 V by 2.9 ns. The output inverters of `C1L` and `C3L` then conduct, and VDD still supplies 2.2 uA at 2.9 ns, which costs 5 fJ an evaluation. `C4L` also peaks just over 0.1 of VDD.
- Wider pass devices are the fastest variant on this case, 7.4 ps ahead with a lower `C4L` peak, for 1.9 fJ more. The gates of the pass devices are the P and G inputs, however, and each P rail of a bit drives two of them, so its gate width grows from 1.28 um to 1.92 um. This bench drives P and G from ideal sources and cannot see what that load costs the gates that drive them. The schematic keeps 0.64 um until a bench with real P and G drivers has weighed it.

The killed case (`G0L` high instead of `G0H`) gives `C4L` exactly the delay that the generated case gives `C4H`, and its `C4H` peak matches the generated case's `C4L` peak, in every variant. With `P0H` low the carry-in is cut off, and the rest of the stimulus and every bit are mirror images of the generated case.

## Running the bench

You run the bench with `make topology`, which calls `tclsh bench/mcc4_topology.tcl build/topology`. The runner runs each deck of `bench/mcc4_topology/` with `ngspice -b` in its own folder under `build/topology`, one at a time on one thread, and prints the table above with the killed case's `C4H` peak as a last column. It takes about 16 s on one core. The runner fails with a message on a missing deck or include, a failed ngspice run, and a missing or garbled figure in a log.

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

The chosen deck runs the cell's own `cells/sdl_mcc4_1/sdl_mcc4_1.cdl`, whose M devices the runner writes out as subcircuit calls because the kit's devices are subcircuits in ngspice. Beside it, the deck runs the unbroken chain built from `mcc4_bit.sp`, the bit from which the alternatives are built, and the runner fails if its `C4H` delay differs from the cell's by more than 0.1 ps. At 9911864 the two agree to within 0.001 ps. If you change a device of the cell, change `mcc4_bit.sp` to match, because the alternatives are only comparable with the cell while the two agree. The runner also measures the chosen `C4H` delay a second time from a `wrdata` waveform with the characteriser's crossing code (`char/measure.tcl`) and fails if it is more than 1 ps from the `.meas` figure. The two agree to within 0.001 ps.

The same decks at a 1 ps step moved no delay by more than 0.2 ps, no peak by more than 0.0004 of VDD and no energy by more than 0.1 fJ, but took four times as long (64 s against 16 s on one core), so the bench keeps 5 ps.
