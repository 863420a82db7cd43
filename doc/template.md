# Double-height template

Every cell of the library is 7.56 um tall, two of the kit's 3.78 um rows, mirrored about a shared VDD rail. It sits on its own site, `DoubleSite` in `tech/site.lef` (CLASS CORE, SYMMETRY X Y, SIZE 0.48 BY 7.56), and its width is a whole number of 0.48 um sites. The rails, well and implants match the kit's rows, so a kit cell abuts a double-height cell above, below and beside it, and a placer can put the double-height cell on any pair of kit rows whose outer rails are VSS.

`tech/template.tcl` draws the template. Call `sdl::template WIDTH` first in a cell's layout procedure and `sdl::abstract` last.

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

| Band | Devices | Activ y range (um) |
|---|---|---|
| lower NMOS | NMOS | 0.48 to 1.44 |
| lower PMOS | PMOS | 2.06 to 3.42 |
| upper PMOS | PMOS | 4.14 to 5.50 |
| upper NMOS | NMOS | 6.12 to 7.08 |

The lower NMOS band starts at 0.48 um, not at the tap spacing, because an NMOS gate must stay 0.30 um from the pSD of the ptap strip (rule pSD.j). The same rule ends the upper band at 7.08 um.

## Pins

Every pin is a Metal1 shape that covers at least one crossing of a vertical line x = 0.24 + 0.48 k with a horizontal line y = 0.42 j, so that the router's tracks reach it, and that crossing must keep 0.21 um of Metal2 clearance for the router's via. Other metal of the cell is covered by OBS in the LEF. A cell may use Metal2 and Metal3 inside (`sdl_and2_1` joins its internal nodes on Metal3 to keep Metal2 clear above its input pins). Magic also writes the GatPoly shapes of each pin's net into the LEF port, and the router uses only the metal.

## Taps

Every cell carries its own ntap1 and ptap1 strips under its rails, so a block needs no tap cells. Magic's device menu has no generator for ntap1 and ptap1, so the template paints them from the tech file's diffusion types. The plan named the `ntap` and `ptap` types, but Magic writes nBuLay over any well that holds an `ntap` and a Substrate marker over a `ptap`, and the nBuLay broke the kit's NBL rules where a kit cell abuts. The template therefore paints the plain well and substrate contacts, `nsd`/`nsc` and `psd`/`psc`, which give exactly the kit's Activ, pSD and Cont. Signoff treats the taps as wires in LVS either way.

Magic has no paint type for pSD alone, so the four pSD strips are written as the cell's `MASKHINTS_PSD` property. Paint that follows clears the hints, so `sdl::abstract` sets them after the rest of the cell is drawn.
