# SDL AND2 layout
proc sdl_and2_1 {} {
    set cell sdl_and2_1
    sdl::frame_lower $cell
    sdl::frame_restorers $cell

    # upper NMOS: AL | N7 | nqh | N6 | BL and the mirror
    sdl::fet ntl nmos [sdl::pair $cell N7 N6] 2 0.105 6.21
    sdl::fet ntr nmos [sdl::pair $cell N9 N8] 2 2.415 6.21

    # nqh: P3 drain to the strap and up to the tree column
    sdl::rect metal1 1.145 4.33 1.785 4.49
    sdl::via1 1.68 4.41 v v
    sdl::rect metal1 1.195 4.33 1.355 4.895
    sdl::rect metal1 0.685 4.735 1.355 4.895
    sdl::rect metal1 0.685 4.735 0.845 6.28
    # nql: mirror
    sdl::rect metal1 2.055 4.33 2.695 4.49
    sdl::via1 2.16 4.41 v v
    sdl::rect metal1 2.485 4.33 2.645 4.895
    sdl::rect metal1 2.485 4.735 3.155 4.895
    sdl::rect metal1 2.995 4.735 3.155 6.28

    # AL: N7 and N8 gates on a bar over the tree, contacted above the outer column
    foreach x {0.51 3.33} {
        sdl::vwire poly $x 7.03 7.34 0.13
    }
    sdl::rect poly 0.105 7.21 3.395 7.34
    sdl::rect poly 0.105 6.92 0.575 7.22
    sdl::pcont 0.255 7.07
    # run the pin down to 5.10 beside the nqh column, to match nql's coupling to AH
    sdl::rect metal1 0.125 5.10 0.385 7.15

    # AH: N6 and N9 gates on a bar under the tree, contacted below the outer column
    foreach x {1.02 2.82} {
        sdl::vwire poly $x 5.72 6.03 0.13
    }
    sdl::rect poly 0.955 5.72 3.735 5.85
    sdl::pcont 3.585 5.69
    sdl::rect metal1 3.455 5.60 3.715 7.15

    # BL and BH: inner tree columns widened onto the x = 1.20 and 2.64 tracks
    sdl::rect metal1 1.105 6.19 1.405 6.83
    sdl::rect metal1 2.435 6.19 2.735 6.83

    # input ports, in the order of the schematic
    sdl::pin AH 3.455 5.60 3.715 7.15 input signal
    sdl::pin AL 0.125 5.10 0.385 7.15 input signal
    sdl::pin BH 2.435 6.19 2.735 6.83 input signal
    sdl::pin BL 1.105 6.19 1.405 6.83 input signal
    sdl::frame_close
}
