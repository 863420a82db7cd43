# SDL four-bit Manchester carry layout
proc sdl_mcc4_1 {} {
    set cell sdl_mcc4_1
    set pitch 4.32
    set bits 4
    sdl::template [expr {$pitch * $bits}]

    # Draw each bit as the XOR2 frame, two sites wider for the pin bars of its tree
    for {set bit 0} {$bit < $bits} {incr bit} {
        set sdl::ox [expr {$pitch * $bit}]
        set sdl::tag _[expr {$bit + 1}]
        sdl::frame_devices $cell
        sdl::frame_restorers $cell
        sdl::frame_risers
        sdl::frame_straps
        sdl::mcc_tree $cell [expr {$bit == 0}] [expr {$bit == $bits - 1}]
    }
    set sdl::tag ""

    # Join the CLKB pads of neighbouring bits
    for {set bit 0} {$bit < $bits - 1} {incr bit} {
        set sdl::ox [expr {$pitch * $bit}]
        sdl::rect metal1 3.395 1.55 [expr {$pitch + 0.445}] 1.90
    }

    # input ports, in the order of the schematic
    set sdl::ox 0.0
    sdl::pin C0H 2.485 5.775 2.785 6.77 input signal
    sdl::pin C0L 0.125 6.17 0.385 7.12 input signal
    for {set bit 0} {$bit < $bits} {incr bit} {
        set sdl::ox [expr {$pitch * $bit}]
        sdl::pin G${bit}H 3.505 6.17 4.19 6.77 input signal
        sdl::pin G${bit}L 1.105 6.195 1.775 6.405 input signal
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        set sdl::ox [expr {$pitch * $bit}]
        sdl::pin P${bit}H 0.095 5.355 1.345 5.565 input signal
        sdl::pin P${bit}L 2.495 5.355 3.745 5.565 input signal
    }

    # frame ports
    for {set bit 0} {$bit < $bits} {incr bit} {
        set sdl::ox [expr {$pitch * $bit}]
        sdl::frame_clock
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        set sdl::ox [expr {$pitch * $bit}]
        sdl::frame_outputs C[expr {$bit + 1}]H C[expr {$bit + 1}]L
    }
    set sdl::ox 0.0
    sdl::supplies [expr {$pitch * $bits}]
    sdl::abstract
}

# Tree of one bit: carry in | PH | own node | PL | G rail on each side, the h side on the
# left. The carry runs to the next bit on two bands, the h node over the tree and the l
# node under it, so that neither crosses the other.
proc sdl::mcc_tree {cell first last} {
    # C(i)L | N6 | nh | N7 | GL and C(i)H | N8 | nl | N9 | GH
    sdl::narrow ntl [sdl::pair $cell N6 N7] 2 0.105 6.15
    sdl::narrow ntr [sdl::pair $cell N8 N9] 2 2.415 6.15

    # own node columns, under the riser vias
    set top [expr {$last ? 6.77 : 7.12}]
    sdl::vwire metal1 0.765 6.17 $top 0.16
    set bottom [expr {$last ? 6.17 : 5.83}]
    sdl::vwire metal1 3.075 $bottom 6.77 0.16

    # carry-in columns: the h one up to the band over the tree, the l one down to the band under it
    if {$first} {
        sdl::rect metal1 0.125 6.17 0.385 7.12
        sdl::rect metal1 2.485 5.775 2.785 6.77
    } else {
        sdl::vwire metal1 0.255 6.17 7.12 0.16
        sdl::vwire metal1 2.565 5.83 6.77 0.16
    }

    # carry out: nh on the band over the tree to the next bit's first column, nl on the
    # band under it to the next bit's fourth column
    if {!$last} {
        sdl::rect metal1 0.685 6.95 4.655 7.12
        sdl::rect metal1 2.995 5.83 6.965 5.99
    }

    # G rails: the inner left column widened onto the 1.20 and 1.68 tracks, the outer right
    # one into the two spare sites. Keep the left one under 1 um long, because the bands
    # are wide lines and a run beside them of more than 1 um needs 0.22 um (M1.e)
    sdl::vwire metal1 1.275 6.17 6.77 0.16
    sdl::rect metal1 1.105 6.195 1.775 6.405
    sdl::rect metal1 3.505 6.17 4.19 6.77

    # PH: outer gates on a bar under the tree, contacted at the left below the band
    sdl::vwire poly 0.51 5.31 5.97 0.13
    sdl::vwire poly 2.82 5.66 5.97 0.13
    sdl::rect poly 0.445 5.66 2.885 5.79
    sdl::pcont 0.51 5.46
    sdl::rect poly 0.36 5.46 0.66 5.79
    sdl::rect metal1 0.095 5.355 1.345 5.565

    # PL: inner gates on a bar over the tree, because the PH bar lies under them; the
    # right gate also runs down past the bar's end to the contact
    sdl::vwire poly 1.02 6.97 7.28 0.13
    sdl::vwire poly 3.33 6.97 7.28 0.13
    sdl::rect poly 0.955 7.15 3.395 7.28
    sdl::vwire poly 3.33 5.31 5.97 0.13
    sdl::pcont 3.33 5.46
    sdl::rect metal1 2.495 5.355 3.745 5.565
}
