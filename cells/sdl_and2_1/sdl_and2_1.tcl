# SDL AND2 layout
proc sdl_and2_1 {} {
    set cell sdl_and2_1
    sdl::template 4.80

    # lower half: output stage
    set n2 [sdl::fet n2 nmos [sdl::finger $cell N2] 1 0.30 0.48]
    set n15 [sdl::fet n15 nmos [sdl::pair $cell N1 N5] 2 1.35 0.48]
    set n4 [sdl::fet n4 nmos [sdl::finger $cell N4] 1 2.91 0.48]
    set wp [sdl::finger $cell P2]
    set p2 [sdl::fet p2 pmos $wp 1 0.30 [expr {3.06 - $wp}]]
    set p1 [sdl::fet p1 pmos [sdl::finger $cell P1] 2 1.35 [expr {3.06 - [sdl::finger $cell P1]}]]
    set p5 [sdl::fet p5 pmos [sdl::finger $cell P5] 1 2.91 [expr {3.06 - [sdl::finger $cell P5]}]]
    set plow [dict get $p2 y1]

    # upper half: cross-coupled pair, pass-gate tree and equaliser
    set p34 [sdl::fet p34 pmos [sdl::pair $cell P3 P4] 2 0.75 4.60]
    set n76 [sdl::fet n76 nmos [sdl::pair $cell N7 N6] 2 0.30 6.12]
    set n89 [sdl::fet n89 nmos [sdl::pair $cell N8 N9] 2 1.86 6.12]
    # N3 keeps its one generator contact, so that the gate hangs on it alone
    set n3 [sdl::fet n3 nmos [sdl::finger $cell N3] 1 3.42 6.12 0 1]

    # VSS taps of the pull-downs
    sdl::vwire metal1 0.45 0 0.71
    sdl::vwire metal1 2.01 0 0.83
    sdl::vwire metal1 3.57 0 0.71

    # QH: N2, N1 and P2 drains
    sdl::vwire metal1 0.96 0.55 2.99
    sdl::rect metal1 1.09 0.55 1.63 1.00
    # QL: N4, N5 and P5 drains
    sdl::vwire metal1 3.06 0.55 2.99
    sdl::rect metal1 2.39 0.55 2.93 1.00

    # nqh and nql gates of the output inverters, contacted beside the drains
    foreach {gate pad} {0.705 0.45 3.315 3.57} {
        sdl::rect poly [expr {$gate - 0.065}] 0.78 [expr {$gate + 0.065}] $plow
        sdl::rect poly [expr {min($gate, $pad) - 0.065}] 1.815 [expr {max($gate, $pad) + 0.065}] 2.115
        sdl::pcont $pad 1.965
        sdl::via $pad 1.965
        sdl::rect metal1 [expr {$pad - 0.145}] 1.78 [expr {$pad + 0.145}] 2.11
    }

    # CLKB gates of N1, N5 and P1, one contact on a poly bar
    foreach gate {1.755 2.265} {
        sdl::rect poly [expr {$gate - 0.065}] 0.90 [expr {$gate + 0.065}] $plow
    }
    sdl::rect poly 1.69 1.30 2.33 1.60
    sdl::pcont 2.01 1.45
    sdl::rect metal1 1.865 1.22 2.745 1.60
    sdl::via 2.60 1.445

    # CLKB runs up the right side to N3
    sdl::rect metal2 2.455 1.30 4.55 1.59
    sdl::rect metal2 4.26 1.30 4.55 5.79

    # vdd_v track over the lower PMOS
    foreach x {0.45 1.50 2.52 3.57} {
        sdl::vwire metal1 $x [expr {$plow + 0.07}] 3.34
    }
    sdl::rect metal1 0.32 3.17 3.70 3.34
    sdl::via 1.415 3.195
    # P1 source to VDD, jumped over the track
    sdl::via 2.01 2.845
    sdl::via 2.01 3.78
    sdl::rect metal2 1.865 2.70 2.155 3.925

    # vdd_v up to the cross-coupled pair
    sdl::rect metal2 1.27 3.05 1.56 4.89
    sdl::via 1.415 4.745
    sdl::rect metal1 1.23 4.60 1.60 4.89

    # nqh strap from the lower pad to the upper half
    sdl::rect metal2 0.305 1.82 0.595 7.16

    # P3/P4: nqh drain and P4 gate
    sdl::rect metal1 0.305 4.60 1.03 4.89
    sdl::via 0.45 4.745
    sdl::rect metal1 0.77 4.25 1.03 4.89
    sdl::rect poly 1.60 4.18 1.73 4.60
    sdl::pcont 1.665 4.33
    sdl::rect metal1 0.77 4.25 1.795 4.41

    # P3/P4: nql drain and P3 gate
    sdl::rect metal1 1.79 4.60 3.715 4.89
    sdl::rect poly 1.09 4.90 1.22 5.18
    sdl::pcont 1.155 5.18
    sdl::rect metal1 1.025 5.10 3.715 5.26
    sdl::rect metal1 3.425 4.60 3.715 5.26
    sdl::via 3.57 4.745

    # nql strap from the lower pad to the cross-coupled pair
    sdl::rect metal2 3.425 1.82 3.715 4.89

    # AL: N7 source, N7 and N8 gates, on a bar under the tree
    foreach gate {0.705 2.265} {
        sdl::rect poly [expr {$gate - 0.065}] 5.90 [expr {$gate + 0.065}] 6.12
        sdl::pcont $gate 5.90
        sdl::rect metal1 [expr {$gate - 0.13}] 5.44 [expr {$gate + 0.13}] 5.98
    }
    sdl::rect metal1 0.32 5.44 0.58 6.69
    sdl::rect metal1 0.32 5.44 2.395 5.60

    # AH: N6 and N9 gates and N8 source, on a bar over the tree
    foreach gate {1.215 2.775} {
        sdl::rect poly [expr {$gate - 0.065}] 6.76 [expr {$gate + 0.065}] 6.98
        sdl::pcont $gate 6.98
    }
    sdl::rect metal1 1.085 6.90 2.905 7.12
    sdl::rect metal1 1.88 6.19 2.14 7.12

    # lift the bar onto the 7.14 um track over one short stretch only, because a
    # run of more than 1 um beside the VSS rail must keep 0.22 um (M1.e)
    sdl::rect metal1 1.535 7.12 1.825 7.16

    # BL source, widened onto the pin grid; BH source, taken down into the channel
    sdl::rect metal1 1.34 6.19 1.69 6.69
    sdl::rect metal1 2.90 5.78 3.16 6.69

    # nqh: tree and equaliser joined on Metal3 over the top, so that Metal2 stays
    # clear above the input pins
    sdl::via 0.96 6.335
    sdl::via 4.08 6.335
    sdl::rect metal2 0.815 6.19 1.105 7.16
    sdl::rect metal2 3.935 6.19 4.225 7.16
    sdl::rect metal2 0.305 6.87 1.105 7.16
    sdl::via2 0.96 7.015
    sdl::via2 4.08 7.015
    sdl::rect metal3 0.815 6.87 4.225 7.16

    # nql: tree and equaliser joined on Metal3, and dropped to the cross-coupled pair
    sdl::via 2.52 6.335
    sdl::via 3.57 6.335
    sdl::rect metal1 3.425 6.19 3.715 6.52
    sdl::rect metal1 3.935 6.19 4.225 6.52
    sdl::rect metal2 3.425 6.19 3.715 6.69
    sdl::via2 2.52 6.335
    sdl::via2 3.57 6.335
    sdl::rect metal3 2.375 6.19 3.715 6.48
    sdl::rect metal2 2.375 4.60 2.665 6.48
    sdl::via 2.52 4.745

    # CLKB onto N3's gate contact
    sdl::rect metal1 3.695 5.50 4.55 5.98
    sdl::via 4.405 5.645

    # ports
    sdl::pin AH 1.535 6.90 1.825 7.16 input signal
    sdl::pin AL 0.32 5.44 2.395 5.60 input signal
    sdl::pin BH 2.90 5.78 3.16 6.69 input signal
    sdl::pin BL 1.34 6.19 1.69 6.69 input signal
    sdl::pin CLKB 1.865 1.22 2.745 1.60 input clock
    sdl::pin QH 1.09 0.55 1.63 1.00 output signal
    sdl::pin QL 2.39 0.55 2.93 1.00 output signal
    sdl::pin VDD 0 3.56 4.80 4.00 inout power
    sdl::pin VSS 0 -0.22 4.80 0.22 inout ground
    sdl::pin VSS 0 7.34 4.80 7.78 inout ground
    sdl::abstract
}
