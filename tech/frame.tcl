# Lower half, restorers, straps and shared ports of the SDL gate frame

# Draw the template and the lower half of one frame
proc sdl::frame_lower {cell} {
    sdl::template 3.84
    sdl::frame_devices $cell
}

# Draw the output stage, the equaliser N3 turned on its side, the CLKB bar and pads, and
# the vdd_v straps, which every gate of the figure-1 frame shares
proc sdl::frame_devices {cell} {
    # lower NMOS: VSS | N1 | QH | N2 | VSS and the mirror, with column metal only over
    # the contacts, because the full 0.26 um metal of the inner columns leaves no Via1
    # pad room on the 1.68 and 2.16 tracks
    sdl::narrow nl [sdl::pair $cell N1 N2] 2 0.105 0.80
    sdl::narrow nr [sdl::pair $cell N4 N5] 2 2.415 0.80

    # N3 turned on its side between them: nqh contact on top, nql below, CLKB across
    sdl::turned n3 [sdl::finger $cell N3] 1.59 0.63

    # lower PMOS: VDD | P1 | vdd_v | P2 | QH and the mirror, on the same gate lines
    sdl::fet pl pmos [sdl::pair $cell P1 P2] 2 0.105 2.22
    sdl::fet pr pmos [sdl::pair $cell P5 P1] 2 2.415 2.22

    # gate lines through the gap
    foreach x {0.51 1.02 2.82 3.33} {
        sdl::vwire poly $x 1.62 2.04 0.13
    }

    # VSS: outer columns and inner columns down to the rail
    foreach x {0.255 3.585} {
        sdl::rect metal1 [expr {$x - 0.13}] 0.87 [expr {$x + 0.13}] 1.37
        sdl::vwire metal1 $x 0 0.87 0.16
    }
    foreach x {1.275 2.565} {
        sdl::vwire metal1 $x 0 1.42 0.16
    }
    # the left one faces the nqh contact of N3 a little closer, which
    # balances the nql contact facing the rail
    sdl::rect metal1 1.195 1.145 1.395 1.42

    # QH: middle NMOS column widened onto the x = 0.72 track, then over to the PMOS drain
    sdl::rect metal1 0.625 0.745 0.845 1.76
    sdl::rect metal1 0.625 1.60 1.355 1.76
    sdl::rect metal1 1.195 1.60 1.355 2.30
    # QL: mirror
    sdl::rect metal1 2.995 0.745 3.215 1.76
    sdl::rect metal1 2.485 1.60 3.215 1.76
    sdl::rect metal1 2.485 1.60 2.645 2.30

    # CLKB: bar under the NMOS joins N1, N5 and the gate of N3, which drops to it on
    # both sides so that nqh and nql see the same poly
    sdl::rect poly 0.445 0.22 3.395 0.35
    sdl::vwire poly 0.51 0.22 0.62 0.13
    sdl::vwire poly 3.33 0.22 0.62 0.13
    sdl::vwire poly 1.635 0.22 1.10 0.13
    sdl::vwire poly 2.205 0.22 1.10 0.13

    # CLKB: a contact beside each outer gate line, one access point each
    sdl::rect poly 0.15 1.53 0.575 1.83
    sdl::pcont 0.30 1.68
    sdl::rect metal1 0.145 1.55 0.445 1.90
    sdl::rect poly 3.265 1.53 3.69 1.83
    sdl::pcont 3.54 1.68
    sdl::rect metal1 3.395 1.55 3.695 1.90

    # nqh: N3 top contact to the strap, and the N2 and P2 gate branch
    sdl::via1 1.68 1.29 v v
    sdl::rect metal1 1.575 1.145 2.00 1.435
    sdl::rect poly 0.955 1.835 1.83 1.965
    sdl::pcont 1.68 1.90
    sdl::via1 1.68 1.90 v v
    sdl::rect metal1 1.535 1.74 1.825 2.06
    # nql: N3 bottom contact to the strap, and the mirror branch
    sdl::via1 2.16 0.78 v v
    sdl::rect metal1 1.84 0.635 2.265 0.925
    sdl::rect poly 2.01 1.835 2.885 1.965
    sdl::pcont 2.16 1.90
    sdl::via1 2.16 1.90 v v
    sdl::rect metal1 2.015 1.74 2.305 2.06

    # VDD: outer PMOS columns up to the rail
    sdl::vwire metal1 0.255 2.29 3.56
    sdl::vwire metal1 3.585 2.29 3.56

    # vdd_v: middle PMOS columns joined over the devices, and the strap vias
    sdl::vwire metal1 0.765 2.29 3.33
    sdl::vwire metal1 3.075 2.29 3.33
    sdl::rect metal1 0.635 3.17 3.205 3.33
    sdl::via1 0.72 3.25 h v
    sdl::via1 3.12 3.25 h v
}

# Draw the straps between the halves, add the frame's own ports after the cell's inputs,
# and write the abstract
proc sdl::frame_close {} {
    sdl::frame_straps
    sdl::frame_clock
    sdl::frame_outputs QH QL
    sdl::supplies 3.84
    sdl::abstract
}

# Draw the straps between the halves
proc sdl::frame_straps {} {
    sdl::vwire metal2 0.72 3.105 4.555 0.20
    sdl::vwire metal2 1.68 0.635 5.405 0.20
    sdl::vwire metal2 2.16 0.635 5.405 0.20
    sdl::vwire metal2 3.12 3.105 4.555 0.20
}

# Label the CLKB pads of a frame
proc sdl::frame_clock {} {
    sdl::pin CLKB 0.145 1.55 0.445 1.90 input clock
    sdl::pin CLKB 3.395 1.55 3.695 1.90 input clock
}

# Label the outputs of a frame
proc sdl::frame_outputs {high low} {
    sdl::pin $high 0.625 0.745 0.845 1.76 output signal
    sdl::pin $low 2.995 0.745 3.215 1.76 output signal
}

# Label the rails of a cell of the given width
proc sdl::supplies {width} {
    sdl::pin VDD 0 3.56 $width 4.00 inout power
    sdl::pin VSS 0 -0.22 $width 0.22 inout ground
    sdl::pin VSS 0 7.34 $width 7.78 inout ground
}

# Draw the restorers P3 and P4, their vdd_v sources onto the straps and their crossed gates
proc sdl::frame_restorers {cell} {
    # restorers: vdd_v | P3 | nqh and nql | P4 | vdd_v
    sdl::fet p3 pmos [sdl::finger $cell P3] 1 0.615 4.26
    sdl::fet p4 pmos [sdl::finger $cell P4] 1 2.415 4.26

    # vdd_v: restorer sources onto the straps
    sdl::via1 0.72 4.41 h v
    sdl::via1 3.12 4.41 h v
    sdl::rect metal1 0.575 4.265 0.895 4.555
    sdl::rect metal1 2.945 4.265 3.265 4.555

    # Cross the restorer gates: P4's to nqh on the lower run, P3's to nql on the upper.
    # The upper run faces the input bar above it, so it must be nql's
    sdl::vwire poly 2.82 4.56 4.93 0.13
    sdl::rect poly 1.53 4.80 2.885 4.93
    sdl::pcont 1.68 4.865
    sdl::via1 1.68 4.865 v v
    sdl::rect metal1 1.575 4.265 1.785 5.405
    sdl::vwire poly 1.02 4.56 5.325 0.13
    sdl::rect poly 0.955 5.195 2.31 5.325
    sdl::pcont 2.16 5.26
    sdl::via1 2.16 5.26 v v
    sdl::rect metal1 2.055 4.265 2.265 5.405
}

# Draw the node risers: each restorer drain to its strap, then up a Metal2 riser on the
# outer track to the tree column at 6.47
proc sdl::frame_risers {} {
    # nqh
    sdl::rect metal1 1.145 4.33 1.785 4.49
    sdl::via1 1.68 4.41 v v
    sdl::rect metal1 1.195 4.33 1.355 4.895
    sdl::rect metal1 0.615 4.735 1.355 4.895
    sdl::via1 0.72 4.91 v v
    sdl::vwire metal2 0.72 4.765 6.615 0.20
    sdl::via1 0.72 6.47 v v

    # nql: mirror, on the 3.12 track
    sdl::rect metal1 2.055 4.33 2.695 4.49
    sdl::via1 2.16 4.41 v v
    sdl::rect metal1 2.485 4.33 2.645 4.895
    sdl::rect metal1 2.485 4.735 3.225 4.895
    sdl::via1 3.12 4.91 v v
    sdl::vwire metal2 3.12 4.765 6.615 0.20
    sdl::via1 3.12 6.47 v v
}
