# SDL completion generator layout
proc sdl_cmpg_1 {} {
    set cell sdl_cmpg_1
    sdl::template 2.40

    # lower NMOS: nf | N2 | CMP | N1 | nf | N3 | VSS on one diffusion
    set wn [sdl::pair $cell N1 N2]
    sdl::pair $cell N1 N3
    sdl::fet n123 nmos $wn 3 0.11 0.80

    # Keep every PMOS gate 0.30 um inside its pSD strip (pSD.i), so the lower band ends at 3.30 um
    # and the upper one starts at 4.26 um.

    # lower PMOS: precharge, CMP | P1 | VDD, on the footer's gate line
    sdl::fet p1 pmos [sdl::finger $cell P1] 1 1.13 2.46

    # upper PMOS: CMP | P2 | VDD, then VDD | P3 | kb
    sdl::fet p2 pmos [sdl::finger $cell P2] 1 0.57 4.26
    sdl::fet p3 pmos [sdl::finger $cell P3] 1 1.42 4.26

    # Set P3 0.34 um past P2 and fill the Activ gap, so that the shared VDD source has two cuts.
    sdl::rect pdiff 1.37 4.26 1.43 4.56

    # upper NMOS: VSS | N4 | kb, with a second source contact
    sdl::fet n4 nmos [sdl::finger $cell N4] 1 1.42 6.78
    sdl::rect ndiff 1.08 6.78 1.43 7.08
    sdl::rect ndc 1.15 6.85 1.31 7.01

    # join the nf columns under the diffusion, clear of the rail by M1.e
    sdl::rect metal1 0.13 0.44 1.41 0.60
    sdl::rect metal1 0.13 0.44 0.39 0.87
    sdl::rect metal1 1.15 0.44 1.41 0.87

    # tie the footer source to VSS
    sdl::vwire metal1 1.79 0 0.87

    # contact QL on the x = 0.24 track
    sdl::rect poly 0.18 1.53 0.58 1.83
    sdl::pcont 0.33 1.68
    sdl::rect metal1 0.14 1.60 0.46 1.76
    sdl::rect metal1 0.14 1.57 0.40 2.20

    # contact QH on the x = 1.20 track
    sdl::pcont 1.11 1.68
    sdl::rect metal1 0.98 1.60 1.33 1.76
    sdl::rect metal1 1.07 1.57 1.33 2.20

    # contact CLK on the x = 1.68 track and carry its line up to P1
    sdl::pcont 1.68 1.68
    sdl::vwire poly 1.535 1.60 2.32 0.13
    sdl::rect metal1 1.55 1.57 1.81 2.20

    # run CMP up the x = 0.72 track to the precharge drain and the strap
    sdl::rect metal1 0.64 1.37 0.80 2.61
    sdl::rect metal1 0.64 2.39 1.41 2.61
    sdl::rect metal1 1.10 2.39 1.41 3.23

    # tie the precharge source to VDD
    sdl::vwire metal1 1.79 3.20 3.56

    # take CMP over the VDD rail on one Metal2 strap
    sdl::rect metal2 0.62 2.52 0.82 5.25

    # Draw each Via1 as a 0.20 um box with 0.29 um pads, which Magic writes as the kit's 0.19 um cut.
    foreach y {2.52 4.41 5.25} {
        sdl::rect metal1 0.575 [expr {$y - 0.145}] 0.865 [expr {$y + 0.145}]
        sdl::rect metal2 0.575 [expr {$y - 0.145}] 0.865 [expr {$y + 0.145}]
        sdl::rect via1 0.62 [expr {$y - 0.10}] 0.82 [expr {$y + 0.10}]
    }

    # widen the P2 drain pad to the Metal1 minimum area
    sdl::rect metal1 0.50 4.265 0.865 4.555

    # tie the P2 and P3 sources to VDD
    sdl::rect metal1 1.10 3.90 1.70 4.49

    # CMP: gate line of P3 and N4, contacted beside the kb wire
    sdl::vwire poly 1.825 4.60 6.66 0.13
    sdl::rect poly 1.49 5.05 1.89 5.35
    sdl::pcont 1.64 5.20
    sdl::rect metal1 0.64 5.12 1.77 5.28
    sdl::rect metal1 1.07 5.12 1.33 5.98

    # kb: P2 gate over its diffusion, joined to both inverter drains
    sdl::pcont 0.975 4.82
    sdl::rect metal1 0.845 4.74 2.18 4.90
    sdl::rect metal1 1.98 4.33 2.18 7.01

    # tie the N4 source to VSS
    sdl::rect metal1 1.10 6.85 1.70 7.40

    # ports
    sdl::pin QH 1.07 1.57 1.33 2.20 input signal
    sdl::pin QL 0.14 1.57 0.40 2.20 input signal
    sdl::pin CLK 1.55 1.57 1.81 2.20 input clock
    sdl::pin CMP 1.10 2.39 1.41 3.23 output signal
    sdl::pin VDD 0 3.56 2.40 4.00 inout power
    sdl::pin VSS 0 -0.22 2.40 0.22 inout ground
    sdl::pin VSS 0 7.34 2.40 7.78 inout ground
    sdl::abstract
}
