# Double-height template

Every cell of the library is 7.56 um tall, two of the kit's 3.78 um rows, mirrored about a shared VDD rail. It sits on its own site, `DoubleSite` in `tech/site.lef` (CLASS CORE, SYMMETRY X Y, SIZE 0.48 BY 7.56), and its width is a whole number of 0.48 um sites. The rails, well and implants match the kit's rows, so a kit cell abuts a double-height cell above, below and beside it, and a placer can put the double-height cell on any pair of kit rows whose outer rails are VSS.

`tech/template.tcl` draws the template. Call `sdl::template WIDTH` first in a cell's layout procedure and `sdl::abstract` last. `tech/draw.tcl` places the kit's transistors (`sdl::fet`), poly contacts and the Via1 of the router's own size (`sdl::via1`).

## Rails, well and implants

| Item | Layer | y from (um) | y to (um) | x extent |
|---|---|---|---|---|
| VSS rail | Metal1 | -0.22 | 0.22 | full width |
| VDD rail | Metal1 | 3.56 | 4.00 | full width |
| VSS rail | Metal1 | 7.34 | 7.78 | full width |
| NWell | NWell | 1.75 | 5.81 | 0.24 past each side |
| pSD | pSD | -0.18, 1.76, 3.96, 7.38 | 0.18, 3.60, 5.80, 7.74 | 0.07 past each side |
| ptap1 diffusion | Activ | -0.15 and 7.41 | 0.15 and 7.71 | full width |
| ntap1 diffusion | Activ | 3.63 | 3.93 | full width |
| Tap contacts | Cont | centred on y = 0, 3.78, 7.56 | | 0.16 um squares at x = 0.24 + 0.48 k |
| Boundary | prBoundary (189/4) | 0 | 7.56 | 0 to width |

Both VSS rails are pins of the same port. The cell does not join them, so a block must, which a placed row pair does through its power grid. Signoff is told so with `joined = ["VSS"]`.

## Device bands

| Band | Devices | Activ y range (um) | Rule that sets the limit |
|---|---|---|---|
| lower NMOS | NMOS | 0.48 to 1.44 | pSD.j below, NWell above |
| lower PMOS | PMOS | 2.06 to 3.30 | pSD.i: a PMOS gate stays 0.30 um inside its pSD strip |
| upper PMOS | PMOS | 4.26 to 5.50 | pSD.i, as above |
| upper NMOS | NMOS | 6.12 to 7.08 | NWell below, pSD.j above |

The NMOS bands keep their gates 0.30 um from the pSD of the ptap strips (pSD.j). Poly may run between a band and the tap strip, as the CLKB bar of `sdl_and2_1` does, as long as it keeps 0.07 um from both Activ shapes (Gat.d) and 0.18 um from the gate end caps (Gat.b).

## Edges

Activ and Metal2 keep 0.105 um and GatPoly and Metal1 keep 0.09 um from the left and right cell edges, half their spacing rules, as the kit's cells do. Two cells placed side by side in any orientation then meet every spacing rule without a gap.

## Pins

Every signal pin offers at least two points on the router's grid (x = 0.24 + 0.48 k, y = 0.42 j) where a Via1 of the kit's size fits. At such a point the 0.19 um cut lies inside the pin's Metal1, the via's Metal1 rectangle (0.29 by 0.21 um, either way round) keeps 0.18 um from every other net's Metal1 and from the rails, and its Metal2 rectangle (0.29 by 0.20 um) keeps 0.21 um from every Metal2 shape of the cell. A point at y = 0.42 is therefore lost next to a rail, because the pad would sit 0.095 um from it. A pin may be made of several labelled Metal1 shapes, and `sdl_and2_1` gives CLKB one beside each outer gate line, with one point each.

Other metal of the cell is covered by OBS in the LEF. Magic also writes the GatPoly shapes of each pin's net into the LEF port, and the router uses only the metal.

## Metal2

At least half of a cell's Metal2 tracks (x = 0.24 + 0.48 k) stay free over the full height, and every Metal2 shape of the cell is centred on a track. A strap blocks only its own track, because a 0.20 um strap on a track leaves 0.28 um to a wire on the next one. The straps cross the VDD rail between the halves, and no other layer can. Keep Metal3 out of the cells.

`scripts/access.tcl` reads a LEF and checks the pin points, the free tracks and the straps. `make access` runs it on every abstract just built, and `tests/access.test` runs it on the committed ones.

## Supply connections

Every connection to VDD or VSS has at least two cuts. A PMOS or NMOS source column of 0.64 um or more has two diffusion contacts, and no supply goes through a Via1 jumper.

## Equalised node pairs

The two nodes of a pair that N3 shorts during precharge (`nqh` and `nql`) are drawn alike. Their extracted capacitances to `CLKB`, `vdd_v`, VDD and VSS, their couplings to the outputs and inputs taken as mirror pairs (`QH` with `QL`, `AL` with `AH`, `BL` with `BH`), and their totals agree within 10% or 20 aF, whichever is larger. `cells/pairs.tcl` names each cell's pairs and mirror map, and `make balance` checks the extracted netlist with `scripts/balance.tcl`.

The way to meet the rule is a frame that is a mirror image of itself, with straps placed so that each node's neighbours match. Magic couples each wire edge only to its nearest facing edge, at about 41 aF/um divided by the spacing on Metal2 and 29 on Metal1, so a strap must never run beside one node's strap only. `sdl_and2_1` mirrors about x = 1.92 and runs four straps, `vdd_v`, `nqh`, `nql` and `vdd_v` on 0.72, 1.68, 2.16 and 3.12, so that each node faces a `vdd_v` strap on its outer side and the other node on its inner side. The equaliser N3 lies on its side between the two output diffusions, with `nqh` on its upper contact and `nql` on its lower one, and its gate drops to the CLKB bar on both sides.

Where the tree is not symmetric, the cell balances it with wire. In `sdl_and2_1` the AH bar under the tree lies over the `nql` poly run of the restorers, so the AL pin shape runs 0.50 um further down beside the `nqh` column than the AH one does beside `nql`. `make offset` simulates the offset that an imbalance leaves at the end of the CLKB fall.

`sdl_xor2_1` is drawn in the same frame. Its tree is its own mirror image when BH and BL are exchanged, so its map pairs only `QH` with `QL` and `BH` with `BL`.

## Orientations and rows

The template is symmetric about y = 3.78, so a cell may be placed N, FN, S or FS. A `DoubleSite` row must start on a kit row of orientation R0 (VSS at the bottom), because only then do the outer rails of the two kit rows that it covers meet the cell's VSS rails.

Signoff's abutment array places the double-height cells in N and FN only. `make orient` runs `scripts/orientations.py`, which places every cell in all four orientations beside itself, beside the other cells and beside `sg13g2_fill_1`, `sg13g2_inv_1` and `sg13g2_dfrbpq_1`, and under and over kit rows, and runs the kit's KLayout DRC deck on that array.

## Taps

Every cell carries its own ntap1 and ptap1 strips under its rails, so a block needs no tap cells. Magic's device menu has no generator for ntap1 and ptap1, so the template paints them from the tech file's diffusion types. The plan named the `ntap` and `ptap` types, but Magic writes nBuLay over any well that holds an `ntap` and a Substrate marker over a `ptap`, and the nBuLay broke the kit's NBL rules where a kit cell abuts. The template therefore paints the plain well and substrate contacts, `nsd`/`nsc` and `psd`/`psc`, which give exactly the kit's Activ, pSD and Cont. Signoff treats the taps as wires in LVS either way.

Magic has no paint type for pSD alone, so the four pSD strips are written as the cell's `MASKHINTS_PSD` property. Set them last in `sdl::abstract`, because later paint clears them.

## Density

Transistor width per um² of cell area, measured by `make density` (`scripts/density.py`, which sums each gate's width from the GDS) on the cells built at commit be2a4f6 (`sdl_xor2_1` at the commit that adds it, `sdl_mcc4_1` at 017b211) and on the kit's cells:

| Cell | Gates | NMOS W (um) | PMOS W (um) | Total W (um) | Area (um2) | W per area (um/um2) |
|---|---:|---:|---:|---:|---:|---:|
| sdl_and2_1 | 15 | 5.420 | 3.960 | 9.380 | 29.030 | 0.3231 |
| sdl_cmpg_1 | 7 | 2.220 | 1.440 | 3.660 | 18.144 | 0.2017 |
| sdl_xor2_1 | 15 | 5.420 | 3.960 | 9.380 | 29.030 | 0.3231 |
| sdl_mcc4_1 | 60 | 21.680 | 9.120 | 30.800 | 130.637 | 0.2358 |
| sg13g2_and2_1 | 6 | 2.020 | 2.800 | 4.820 | 9.072 | 0.5313 |
| sg13g2_xor2_1 | 10 | 3.320 | 5.360 | 8.680 | 14.515 | 0.5980 |
| sg13g2_a22oi_1 | 8 | 2.960 | 4.480 | 7.440 | 10.886 | 0.6834 |
| sg13g2_o21ai_1 | 6 | 2.220 | 3.360 | 5.580 | 9.072 | 0.6151 |
| sg13g2_a21o_1 | 8 | 2.660 | 4.120 | 6.780 | 12.701 | 0.5338 |

The SDL cells carry about half the kit's density. `sdl_mcc4_1` spends 130.6 um2 where four `sg13g2_a21o_1` spend 50.8, with its two spare sites a bit and its halved header and output pull-ups. `sdl_and2_1` spends its upper PMOS band on the two 0.30 um restorers alone, and both cells keep pin shapes on the track grid and free Metal2 tracks that a static cell of the kit does not need.
