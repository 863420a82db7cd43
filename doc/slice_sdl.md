# SDL adder slice

`slice_sdl` is the four-bit adder slice of the SDL paper (section 4), built from the four SDL cells in three stages. Every operand bit arrives as a rail pair that resolves during precharge, and so does the carry-in `C0`. Stage 1 evaluates on the slice's `CLKB`, and each later gate evaluates on the CMP of an `sdl_cmpg_1` on the input pair that resolves last at that gate. The netlist is written by hand in `block/slice_sdl.v`, and `block/slice_sdl.cdl` holds the same instances for LVS.

| Stage | Instances | Cell | Inputs | Clock |
|---|---|---|---|---|
| 1 | `prop_0` to `prop_3` | `sdl_xor2_1` | `Ak`, `Bk` | `CLKB` |
| 1 | `gen_0` to `gen_3` | `sdl_and2_1` | `Ak`, `Bk` | `CLKB` |
| 2 | `carry` | `sdl_mcc4_1` | `C0`, `P0` to `P3`, `G0` to `G3` | `CMP1` from `done_carry` on `P0` |
| 3 | `sum_0` | `sdl_xor2_1` | A = `P0`, B = `C0` | `CMPS0` from `done_s0` on `P0` |
| 3 | `sum_1` to `sum_3` | `sdl_xor2_1` | A = `Pk`, B = `Ck` | `CMPSk` from `done_sk` on `Ck` |

Stage 2 waits for `P0`. Every P pair comes from an XOR2, which is slower than the AND2 of the G pairs, and each P rail gates two pass devices in the carry cell and two in a sum XOR2, about 5 fF against 1 fF on a G rail. `P0` also carries the CMPGs of `S0` and of stage 2. `S0` waits for `P0` too, because `C0` resolves long before it (the second CMP grouping scheme of the SDL paper, section 4, with the bit-0 exception of finding C3 of the design review).

A CMPG evaluates while its `CLK` is high, so the slice makes `CLK` from `CLKB` with one `sg13g2_inv_2` (`clock_inv`), which drives the five CMPGs. Tied to `CLKB` itself, every CMP would stay high through evaluation.

## Ports

| Port | Direction | Function |
|---|---|---|
| `AkH`, `AkL`, `BkH`, `BkL` (k = 0 to 3) | input | operand pairs, empty or resolved while `CLKB` is high |
| `C0H`, `C0L` | input | carry-in pair, resolved while `CLKB` is high and kept resolved until `CMPS0` and `CMP1` have risen after `CLKB` rises, because `sum_0` and `carry` evaluate until then |
| `CLKB` | input | precharge while high, evaluate while low |
| `SkH`, `SkL` (k = 0 to 3) | output | sum pairs, both low in precharge |
| `C4H`, `C4L` | output | carry-out pair, both low in precharge |
| `VDD`, `VSS` | supply | the Verilog leaves them out, and the flow's power grid makes them |

## Layout

OpenROAD-flow-scripts places and routes the slice from `block/slice_sdl/config.mk` in the same way as the library block: no synthesis, no port buffers, no repair, no clock tree and fill cells only. The core holds four double rows of 56 sites (26.88 um by 30.24 um) in a die of 36.48 um by 42.84 um. The cells take 577 um2, so the core is 71% full, and `PLACE_DENSITY` is 0.70 as in the library block.

`make slice` runs the flow after the library block, whose target writes `build/block/sdl_cells.lef` with all four cells. It then holds the routed netlist to `block/slice_sdl.v` with `scripts/netlist.tcl` and runs signoff's `drc`, `lvs` and `pex` on the routed GDS as a partial run of `signoff/slice_sdl.toml` (`SIGNOFF PARTIAL`, not a sign-off). The slice is not in `signoff/sdl.toml` yet, because signoff's checks of a layout need every cell in it in `library.cells`, and `sdl_mcc4_1` waits outside the signed library (`signoff/pending`).

A scratch run at 46f88c9 with `NUM_CORES=2` gave these results:

| Result | Value |
|---|---|
| Flow wall time | 100 s, and 87 s in a second run that wrote the same DEF |
| Detailed-routing violations | 0 |
| Routed netlist against `block/slice_sdl.v` (`scripts/netlist.tcl`) | 19 instances, 0 differences |
| Signoff `drc` on the routed GDS | pass |
| Signoff `lvs` on the routed GDS against `block/slice_sdl.cdl` | pass, 261 devices and 31 ports |
| `signoff extract`, `parasitics = "rc"` | 279 devices, 1830 resistors, 6311 capacitors, 4 s |

Signoff judged the slice as a `[[cell]]` of a scratch configuration, now `signoff/slice_sdl.toml`. It lists the four SDL cells in `[library]` so that their subcircuits are found, and gives the slice `row = false`, the routed GDS as `layout`, `block/slice_sdl.cdl` as `schematic`, `lef = ""`, `joined = []`, `parasitics = "rc"` and its port order as `ports`, because the CDL holds only the slice's own subcircuit.

## Prototype testbench

The slice's testbench is not written yet. Before it is, a prototype measured what it would cost, as a scratch script that is not in the repository. It writes one ngspice deck for each corner around the extracted slice and walks the waveform once to take the testbench's figures. The stimulus is as follows:

- All 256 operand pairs with `C0` low, in one shuffle with a fixed seed (a Park-Miller generator with seed 1 and a Fisher-Yates shuffle), walked by one long transient.
- Every operand rail and `C0L` return to zero. A rail falls 100 ps after `CLKB` rises, and the next pair rises halfway through precharge, all with 50 ps edges from ideal sources.
- `CLKB` is a PWL source with 50 ps edges. The period is 2.8 ns at typical (600 ps of precharge) and 4.5 ns at slow (800 ps).
- Every sum and carry-out rail carries 3 fF.
- The options are those of `block/path_sim.tcl` (`noinit klu method=gear reltol=1e-3`), and `tran 19p` limits the step to 19 ps. Only the 43 vectors that the figures need are saved: `CLKB`, `C0`, the five CMPs and every stage output at one of its receivers.

The figures are taken as follows:

| Figure | Definition in the prototype |
|---|---|
| wrong sums | pairs whose sum and carry-out pairs, read 5 ps before `CLKB` rises, do not each hold exactly one rail above VDD/2, or do not spell A + B |
| least margin | least time over all pairs and CMPG-clocked gates from the last input rail of the gate rising through VDD/2 to its CMP falling through VDD/2 |
| wrong rail peak | highest level over all pairs of a stage output rail that must stay low, from `CLKB` falling to the sample point, and again from 300 ps after the gate's own clock falls |
| slowest pair | the pair whose last sum or carry-out rail rises latest after `CLKB` falls |

Results on the extracted slice of 46f88c9, one ngspice thread each, in scratch runs on 2026-12-20:

| Figure | Typical | Slow |
|---|---|---|
| ngspice wall time (CPU time) | 1445 s (1442 s) | 1968 s (1965 s) |
| wrong sums | 0 | 0 |
| least margin | 194.4 ps, `S0` at 3 + 14 | 316.8 ps, `S0` at 3 + 14 |
| wrong rail peak from `CLKB` falling | 0.162 of VDD, `P1H` at 1 + 13 | 0.182 of VDD, `P1H` at 5 + 9 |
| wrong rail peak from 300 ps after the gate's clock | 0.070 of VDD, `G0L` at 3 + 5 | 0.093 of VDD, `G2L` at 4 + 14 |
| slowest pair, `CLKB` to its last output rail | 1 + 15, 1903 ps | 1 + 15, 2876 ps |
| stage-1 pair that resolves last | `P0` in all 256 cycles | `P0` in all 256 cycles |

Two threads gain little (see below), so the two corners run side by side on the two cores, one thread each, and the testbench would take about 33 minutes of wall time. CI has about 11 minutes left of its 60 at 0c649fc (`doc/budget.md`), so the testbench does not fit as it stands.

The cost is set by the number of time points and by the RC network, and much less by the period. The same deck of 16 pairs at typical with a 20 ps step took 80 s with a 3.0 ns period and 66 s with 2.5 ns. These runs at typical, and the slow corner where it was run, show what the other levers give:

| Change from the runs above | Typical wall time | Slow wall time | Figures against the RC run at a 19 ps step |
|---|---|---|---|
| C-only extraction (`parasitics = "c"`) | 343 s | 495 s | wrong sums 0 at both corners. Typical: margin 192.0 ps, slowest 1931.7 ps (+1.5%), peaks 0.160 and 0.067. Slow: margin 314.4 ps, slowest 2885.9 ps (+0.3%), peaks 0.183 and 0.089 |
| largest step 49 ps | 719 s | not run | wrong sums 0, margin 191.4 ps, slowest 1886.5 ps (-0.9%), peaks 0.158 and 0.070 |
| two ngspice threads, 16 pairs | 75.1 s against 78.9 s on one thread, with 106 s of CPU time | not run | equal |

The machine was shared with other jobs during every run (load average 2 to 9 on 8 cores), so the wall times can read high. Each ngspice process had a core of its own, and its CPU time stayed within 0.3% of its wall time.

## Findings

- With a 20 ps step, ngspice stopped at a rising edge of `CLKB` with "Timestep too small" at 176.4 ns and 190.4 ns at typical (with a PULSE and a PWL clock) and at 130.5 ns at slow, both times. The same decks with a 19 ps step ran to the end, but the cause was not found, so a 19 ps step is no proof against it. ngspice still exits with 0 after "tran simulation(s) aborted", and neither that line nor the one before it held "error" or "fatal", the only words that `spice::run` in `scripts/spice.tcl` looked for; it now fails on the aborted line too.
- `CMP1` falls about 315 ps after `P0` resolves at typical, because `done_carry` drives the 18.9 fF `CLKB` pin of the carry cell (Liberty gives 132 ps from `QH` to `CMP` at 3 fF).
- `C1` to `C3` resolve about 680 to 800 ps after `CMP1` at typical, against 230 ps for `C4`. Their sum XOR2 still precharges while `Pk` is resolved on its A side, so its tree and N3 join `CkH` to `CkL`, and the carry cell's 0.42 um output pull-ups work against the other rail's pull-down until `CMPSk` falls, 490 to 540 ps later. On the slowest pair, 1.46 ns of the 1.90 ns pass between `CMP1` falling and the last sum rail rising. OpenSTA and the Verilog delays do not see this, because the overlap current of a precharging gate is in no Liberty figure, so they report `C1` to `C3` and `S1` to `S3` far earlier than they arrive, and you must time the slice by simulation, as the prototype does.
- The wrong rail peak from `CLKB` falling is past the 0.1 of VDD of `slice_sdl_wrong_rail` at both corners. It is the bump of the stage-1 outputs in their first 110 ps, while both output inverters of a frame conduct as `vdd_v` comes up. From 300 ps after each gate's clock, the window of the two-load bench, it stays under 0.1. The testbench must state which window the row takes.
