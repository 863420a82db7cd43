# Transistor sizes of every cell
# w is the total gate width of one device in um, nf its number of fingers; L is 0.13 um throughout.
namespace eval sdl {
    variable sizing [dict create]
}

# sdl_and2_1
#  P1    header that feeds vdd_v; carries the rising output and the cross-coupled
#        pair at once, so it is twice an output pull-up, in two fingers
#  P2 P5 output pull-ups, as the kit's sg13g2_and2_1 output stage (1.12 um in one stage;
#        0.84 um here because P1 is in series and only one output rises per cycle)
#  P3 P4 cross-coupled restorers; kept near minimum so that the pass-gate tree
#        overrides them while the internal nodes split
#  N1 N5 precharge pull-downs of QH and QL; they set the fall delay from CLKB rising, and
#        share one diffusion each with N2 or N4, so they take the same width
#  N2 N4 output inverter pull-downs; they hold the low rail against the precharge current
#        of two fanout gates, which flows from the high rail through their trees and N3.
#        At 0.30 um the low rail rose to 0.124 of VDD (typical) and 0.151 (slow) with two
#        sdl_and2_1 loads; 0.64 um holds it at 0.063 to 0.076 at typical, slow and fast
#        (bench/two_loads.sp), inside the 0.1 of VDD that a rail which must stay low may take
#  N3    equaliser between nqh and nql; at 0.30 um the nodes meet within 10 mV 178 to 182 ps
#        after CLKB rises, and a resolved pair passes 61.0 uA at typical. 0.15 um meets as soon
#        for 51.7 uA, 0.60 um meets 50 ps sooner for 86.5 uA and 0.28 fF more on CLKB
#        (bench/n3_sweep.tcl). 0.30 um is kept, because 0.15 would redraw the cell and has
#        been run at typical only
#  N6-N9 pass-gate tree; 0.64 um matches the kit's series NMOS in sg13g2_and2_1 and
#        gives two contacts per diffusion
dict set sdl::sizing sdl_and2_1 {
    P1 {w 1.68 nf 2}
    P2 {w 0.84 nf 1}
    P5 {w 0.84 nf 1}
    P3 {w 0.30 nf 1}
    P4 {w 0.30 nf 1}
    N1 {w 0.64 nf 1}
    N5 {w 0.64 nf 1}
    N2 {w 0.64 nf 1}
    N4 {w 0.64 nf 1}
    N3 {w 0.30 nf 1}
    N6 {w 0.64 nf 1}
    N7 {w 0.64 nf 1}
    N8 {w 0.64 nf 1}
    N9 {w 0.64 nf 1}
}

# sdl_xor2_1
#  Same frame and sizes as sdl_and2_1; N6 to N9 form the XOR tree, with the same
#  0.64 um as the AND2 tree
dict set sdl::sizing sdl_xor2_1 {
    P1 {w 1.68 nf 2}
    P2 {w 0.84 nf 1}
    P5 {w 0.84 nf 1}
    P3 {w 0.30 nf 1}
    P4 {w 0.30 nf 1}
    N1 {w 0.64 nf 1}
    N5 {w 0.64 nf 1}
    N2 {w 0.64 nf 1}
    N4 {w 0.64 nf 1}
    N3 {w 0.30 nf 1}
    N6 {w 0.64 nf 1}
    N7 {w 0.64 nf 1}
    N8 {w 0.64 nf 1}
    N9 {w 0.64 nf 1}
}

# Finger width of a device, in um; a frame drawn more than once takes its own device names
proc sdl::finger {cell device} {
    if {[dict exists $sdl::sizing $cell $device$sdl::tag]} {
        set device $device$sdl::tag
    }
    set entry [dict get $sdl::sizing $cell $device]
    return [expr {[dict get $entry w] / [dict get $entry nf]}]
}

# Finger width shared by two devices drawn as one two-finger generator call
proc sdl::pair {cell first second} {
    set a [sdl::finger $cell $first]
    set b [sdl::finger $cell $second]
    if {abs($a - $b) > 1e-9} {
        error "$cell: $first and $second share a diffusion but differ in width ($a, $b)"
    }
    return $a
}

# sdl_cmpg_1
#  P1   precharge of CMP, which drives the next stage's CLKB (about 6 fF per SDL gate)
#  N1 N2  evaluate devices on QH and QL; they set the fall of CMP with the footer
#  N3   footer, which shares one diffusion with N1 and N2 and so takes their width;
#       only one branch conducts in an evaluation
#  P2   keeper; minimum, so that one branch and the footer override it with margin
#  P3 N4  keeper inverter; minimum, it drives only the keeper gate
dict set sdl::sizing sdl_cmpg_1 {
    P1 {w 0.84 nf 1}
    P2 {w 0.30 nf 1}
    P3 {w 0.30 nf 1}
    N1 {w 0.64 nf 1}
    N2 {w 0.64 nf 1}
    N3 {w 0.64 nf 1}
    N4 {w 0.30 nf 1}
}

# sdl_mcc4_1
#  Every bit is the sdl_xor2_1 frame, its devices named with the bit's carry index (P1_1
#  in the bit of C1), with the XOR2's sizes but for these
#  N6-N9 pass the carry of the bit below where P is high (N6, N8) and take the G rails
#        where P is low (N7, N9); 0.64 um, as the XOR2 tree (doc/mcc4.md weighs wider ones)
#  P1 P2 P5 half the XOR2's: with its sizes the extracted cell let C4L, which must stay
#        low, reach 0.20 of VDD at typical and 0.24 at slow when a carry generated at bit 0
#        ran to C4 with every input settled, because both nodes of the far pairs start
#        low and both output pull-ups conduct until the chain splits them. At 0.42 um a
#        finger the outputs rise later, C4L peaks at 0.065 (typical) and 0.077 (slow), and
#        CLKB to C4H takes 139 ps instead of 89 at typical
foreach bit {1 2 3 4} {
    dict for {device size} [dict get $sdl::sizing sdl_xor2_1] {
        dict set sdl::sizing sdl_mcc4_1 ${device}_$bit $size
    }
    dict set sdl::sizing sdl_mcc4_1 P1_$bit {w 0.84 nf 2}
    dict set sdl::sizing sdl_mcc4_1 P2_$bit {w 0.42 nf 1}
    dict set sdl::sizing sdl_mcc4_1 P5_$bit {w 0.42 nf 1}
}
