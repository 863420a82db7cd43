# SDL AND2 layout
proc sdl_and2_1 {} {
    set cell sdl_and2_1

    # Draw nine sites, so that the centre lies on the x = 2.16 track and the cell can
    # mirror nqh onto nql about the vdd_v strap
    sdl::template 4.32

    # lower NMOS: QH | N1 | VSS | N2 | QH, N3 in the middle, and the mirror for QL
    sdl::fet nl nmos [sdl::pair $cell N1 N2] 2 0.225 0.80
    sdl::fet n3 nmos [sdl::finger $cell N3] 1 1.755 1.14
    sdl::fet nr nmos [sdl::pair $cell N4 N5] 2 2.775 0.80

    # lower PMOS: VDD | P1 | vdd_v | P2 | QH and the mirror, on the same gate lines
    sdl::fet pl pmos [sdl::pair $cell P1 P2] 2 0.225 2.22
    sdl::fet pr pmos [sdl::pair $cell P5 P1] 2 2.775 2.22

    # gate lines through the gap
    foreach x {0.63 1.14 3.18 3.69} {
        sdl::vwire poly $x 1.62 2.04 0.13
    }

    # CLKB: bar under the NMOS joins N1, N5 and N3
    sdl::rect poly 0.565 0.22 3.755 0.35
    sdl::vwire poly 0.63 0.22 0.62 0.13
    sdl::vwire poly 3.69 0.22 0.62 0.13
    sdl::vwire poly 2.16 0.22 0.96 0.13
    sdl::pcont 2.16 0.50
    sdl::rect metal1 1.97 0.42 2.35 0.98

    # CLKB: N3's gate up to a second pin above the equaliser
    sdl::vwire poly 2.16 1.62 2.355 0.13
    sdl::pcont 2.16 2.355
    sdl::rect metal1 2.055 2.275 2.265 2.99

    # VSS taps of the two middle NMOS columns
    sdl::vwire metal1 0.885 0 0.90
    sdl::vwire metal1 3.435 0 0.90

    # QH: outer column widened onto the x = 0.24 track, linked to the inner one
    sdl::rect metal1 0.145 0.70 0.505 1.71
    sdl::rect metal1 0.145 1.55 1.355 1.71
    sdl::rect metal1 1.195 1.30 1.355 2.36
    sdl::rect metal1 1.195 1.30 1.525 1.46
    sdl::rect metal1 1.195 2.29 1.525 2.45
    # QL: mirror
    sdl::rect metal1 3.815 0.70 4.175 1.71
    sdl::rect metal1 2.965 1.55 4.175 1.71
    sdl::rect metal1 2.965 1.30 3.125 2.36
    sdl::rect metal1 2.795 1.30 3.125 1.46
    sdl::rect metal1 2.795 2.29 3.125 2.45

    # nqh: N2 and P2 gate branch to a contact beside N3, and the strap via
    sdl::rect poly 1.075 1.92 1.70 2.05
    sdl::pcont 1.68 1.99
    sdl::rect metal1 1.535 1.885 1.825 2.095
    sdl::rect metal1 1.775 1.21 2.035 2.095
    sdl::via1 1.68 1.99 h v
    # nql: mirror
    sdl::rect poly 2.62 1.92 3.245 2.05
    sdl::pcont 2.64 1.99
    sdl::rect metal1 2.495 1.885 2.785 2.095
    sdl::rect metal1 2.285 1.21 2.545 2.095
    sdl::via1 2.64 1.99 h v

    # VDD: outer PMOS columns up to the rail
    sdl::vwire metal1 0.375 2.29 3.56
    sdl::vwire metal1 3.945 2.29 3.56

    # vdd_v: middle PMOS columns joined over the devices, and the strap via
    sdl::vwire metal1 0.885 2.29 3.33
    sdl::vwire metal1 3.435 2.29 3.33
    sdl::rect metal1 0.755 3.17 3.565 3.33
    sdl::via1 2.16 3.275 h v

    # upper NMOS: AL | N7 | nqh | N6 | BL and the mirror, over the lower diffusions
    sdl::fet ntl nmos [sdl::pair $cell N7 N6] 2 0.225 6.21
    sdl::fet ntr nmos [sdl::pair $cell N9 N8] 2 2.775 6.21

    # restorers under the tree: nqh | P3 | vdd_v and vdd_v | P4 | nql
    sdl::fet p3 pmos [sdl::finger $cell P3] 1 0.735 4.26
    sdl::fet p4 pmos [sdl::finger $cell P4] 1 2.775 4.26

    # vdd_v: restorer sources joined between the devices, and the strap via
    sdl::rect metal1 1.265 4.33 3.055 4.49
    sdl::via1 2.16 4.41 h v

    # nqh and nql columns from the tree down to the restorers
    sdl::vwire metal1 0.885 4.33 6.78
    sdl::vwire metal1 3.435 4.33 6.78

    # Cross the restorer gates on two poly runs, P4's to nqh under P3's to nql. Both
    # nodes leave their columns on one Metal1 row, and each has a stub up to the
    # upper run, so that the two nodes see the same wiring
    sdl::rect poly 1.53 4.63 3.245 4.76
    sdl::pcont 1.68 4.78
    sdl::via1 1.68 4.78 h v
    sdl::vwire poly 1.14 4.74 5.24 0.13
    sdl::rect poly 1.075 5.11 2.79 5.24
    sdl::pcont 2.64 5.175
    sdl::via1 2.64 5.175 h v
    sdl::rect metal1 0.755 4.675 1.825 4.885
    sdl::rect metal1 1.535 4.675 1.825 5.28
    sdl::rect metal1 2.495 4.675 3.565 4.885
    sdl::rect metal1 2.495 4.675 2.785 5.28

    # AL: N7 and N8 gates on a bar over the tree, contacted above the outer column
    foreach x {0.63 3.69} {
        sdl::vwire poly $x 7.03 7.34 0.13
    }
    sdl::rect poly 0.225 7.21 3.755 7.34
    sdl::rect poly 0.225 6.92 0.695 7.22
    sdl::pcont 0.375 7.07
    sdl::rect metal1 0.14 5.25 0.505 7.15

    # AH: N6 and N9 gates on a bar under the tree, contacted below the outer column
    foreach x {1.14 3.18} {
        sdl::vwire poly $x 5.72 6.03 0.13
    }
    sdl::rect poly 1.075 5.72 4.20 5.85
    sdl::pcont 4.05 5.765
    sdl::rect metal1 3.815 5.60 4.18 7.15

    # BL and BH: inner tree columns widened onto the x = 1.68 and 2.64 tracks
    sdl::rect metal1 1.265 6.19 1.825 6.83
    sdl::rect metal1 2.495 6.19 3.055 6.83

    # straps between the halves
    sdl::vwire metal2 1.68 1.845 5.32 0.20
    sdl::vwire metal2 2.16 3.13 4.555 0.20
    sdl::vwire metal2 2.64 1.845 5.32 0.20

    # ports
    sdl::pin AH 3.815 5.60 4.18 7.15 input signal
    sdl::pin AL 0.14 5.25 0.505 7.15 input signal
    sdl::pin BH 2.495 6.19 3.055 6.83 input signal
    sdl::pin BL 1.265 6.19 1.825 6.83 input signal
    sdl::pin CLKB 1.97 0.42 2.35 0.98 input clock
    sdl::pin CLKB 2.055 2.275 2.265 2.99 input clock
    sdl::pin QH 0.145 0.70 0.505 1.71 output signal
    sdl::pin QL 3.815 0.70 4.175 1.71 output signal
    sdl::pin VDD 0 3.56 4.32 4.00 inout power
    sdl::pin VSS 0 -0.22 4.32 0.22 inout ground
    sdl::pin VSS 0 7.34 4.32 7.78 inout ground
    sdl::abstract
}
