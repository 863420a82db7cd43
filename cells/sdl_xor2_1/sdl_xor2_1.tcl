# SDL XOR2 layout
proc sdl_xor2_1 {} {
    set cell sdl_xor2_1
    sdl::frame_lower $cell
    sdl::frame_restorers $cell

    # tree: BL | N7 | nqh | N6 | BH on the left, BL | N8 | nql | N9 | BH on the right,
    # the mirror image under BH <-> BL; metal only over the contacts
    sdl::narrow ntl [sdl::pair $cell N7 N6] 2 0.105 6.15
    sdl::narrow ntr [sdl::pair $cell N8 N9] 2 2.415 6.15

    # node columns; nqh's reaches 0.05 um higher, under the BL bar, to match the BH bar
    # that passes under nql
    sdl::vwire metal1 0.765 6.22 6.77
    sdl::vwire metal1 3.075 6.22 6.72

    # Keep the inner columns 0.16 um wide, with their enclosure above and below, so that
    # the AH pads on the 1.68 and 2.16 tracks keep their spacing
    foreach x {1.275 2.565} {
        sdl::vwire metal1 $x 6.17 6.77 0.16
    }

    # nqh and nql up to the tree; nql's riser crosses the BH bar
    sdl::frame_risers

    # BL: outer left column, over the tree and down the inner right column. The bar also
    # covers nql's column to match the BH descent beside nqh, and the outer column is
    # wider than the BH one, because nql sees more of BH from below than nqh sees of BL
    sdl::rect metal1 0.125 6.19 0.435 7.12
    sdl::rect metal1 0.125 6.95 3.275 7.12
    sdl::rect metal1 2.485 6.77 2.645 7.12

    # BH: inner left column, under the tree and up the outer right column
    sdl::rect metal1 1.195 5.77 1.355 6.17
    sdl::rect metal1 1.195 5.77 3.715 5.97
    sdl::rect metal1 3.505 5.77 3.715 6.86

    # AL: outer gates on a bar under the tree, contacted at the left edge
    foreach x {0.51 3.33} {
        sdl::vwire poly $x 5.64 5.97 0.13
    }
    sdl::rect poly 0.105 5.64 3.395 5.77
    sdl::rect poly 0.105 5.555 0.575 5.855
    sdl::pcont 0.255 5.705
    # run the pin down beside nqh's riser pad, to match the nql gate run under the AL bar
    sdl::rect metal1 0.125 4.87 0.385 5.98

    # AH: inner gates on a bar between the AL bar and the tree, contacted in the gap
    sdl::rect poly 0.955 5.95 2.885 6.08
    sdl::rect poly 1.77 6.08 2.07 6.15
    sdl::pcont 1.92 6.30
    sdl::rect metal1 1.565 6.19 2.275 6.41

    # input ports, in the order of the schematic
    sdl::pin AH 1.565 6.19 2.275 6.41 input signal
    sdl::pin AL 0.125 4.87 0.385 5.98 input signal
    sdl::pin BH 3.505 5.77 3.715 6.86 input signal
    sdl::pin BL 0.125 6.19 0.435 7.12 input signal
    sdl::frame_close
}
