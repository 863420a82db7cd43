# SDL completion generator layout
proc sdl_cmpg_1 {} {
    set cell sdl_cmpg_1
    sdl::template 2.88

    # lower half: evaluate pair, footer, keeper and precharge
    set n12 [sdl::fet n12 nmos [sdl::pair $cell N1 N2] 2 0.30 0.48]
    set n3 [sdl::fet n3 nmos [sdl::finger $cell N3] 1 1.86 0.48]
    set wp [sdl::finger $cell P2]
    set p2 [sdl::fet p2 pmos $wp 1 0.30 [expr {3.06 - $wp}]]
    set wp [sdl::finger $cell P1]
    set p1 [sdl::fet p1 pmos $wp 1 1.86 [expr {3.06 - $wp}]]

    # upper half: keeper inverter
    set p3 [sdl::fet p3 pmos [sdl::finger $cell P3] 1 1.35 4.60]
    set n4 [sdl::fet n4 nmos [sdl::finger $cell N4] 1 1.35 6.12]

    # footer source to VSS
    sdl::vwire metal1 2.52 0 0.80

    # nf: outer columns of the pair and the footer drain, the left one over Metal2
    sdl::rect metal1 1.34 0.55 2.14 0.95
    sdl::via 0.45 0.80
    sdl::via 1.74 0.80
    sdl::rect metal2 0.305 0.655 1.885 0.945

    # QH and QL gates, contacted beside the CMP column
    foreach {gate pad x1 x2} {0.705 0.45 0.20 0.58 1.215 1.47 1.34 1.73} {
        sdl::rect poly [expr {$gate - 0.065}] 1.12 [expr {$gate + 0.065}] 1.83
        sdl::rect poly [expr {min($gate, $pad) - 0.065}] 1.53 [expr {max($gate, $pad) + 0.065}] 1.83
        sdl::pcont $pad 1.68
        sdl::rect metal1 $x1 1.55 $x2 1.81
    }

    # CLK: footer and precharge gates on one poly line
    sdl::rect poly 2.20 1.32 2.33 [dict get $p1 y1]
    sdl::pcont 2.265 1.68
    sdl::rect metal1 2.08 1.55 2.45 1.81

    # CMP: pair drain, keeper and precharge drains
    sdl::vwire metal1 0.96 0.55 2.99
    sdl::via 0.96 1.305
    sdl::rect metal1 0.83 1.99 2.14 2.15
    sdl::vwire metal1 2.01 1.99 2.99

    # VDD sources of the keeper and the precharge device
    sdl::vwire metal1 0.45 [expr {[dict get $p2 y1] + 0.07}] 3.56
    sdl::vwire metal1 2.52 [expr {[dict get $p1 y1] + 0.07}] 3.56

    # kb: keeper gate, contacted over its drain and taken up on Metal2
    sdl::rect poly 0.64 3.06 0.77 3.43
    sdl::rect poly 0.64 3.13 1.11 3.43
    sdl::pcont 0.96 3.28
    sdl::rect metal1 0.83 3.20 1.64 3.36
    sdl::via 1.495 3.235
    sdl::rect metal2 1.35 3.09 1.64 4.59
    sdl::rect metal2 1.35 4.30 2.155 4.59

    # CMP up to the keeper inverter
    sdl::rect metal2 0.815 1.16 1.105 5.645

    # keeper inverter: supplies, shared CMP gate, kb drains
    sdl::vwire metal1 1.50 4.00 4.83
    sdl::vwire metal1 1.50 6.19 7.34
    sdl::rect poly 1.69 4.90 1.82 6.12
    sdl::rect poly 0.81 5.35 1.82 5.65
    sdl::pcont 0.96 5.50
    sdl::rect metal1 0.815 5.33 1.105 5.67
    sdl::via 0.96 5.50
    sdl::vwire metal1 2.01 4.30 6.35
    sdl::via 2.01 4.445

    # ports
    sdl::pin QH 0.20 1.55 0.58 1.81 input signal
    sdl::pin QL 1.34 1.55 1.73 1.81 input signal
    sdl::pin CLK 2.08 1.55 2.45 1.81 input clock
    sdl::pin CMP 0.83 1.99 2.14 2.15 output signal
    sdl::pin VDD 0 3.56 2.88 4.00 inout power
    sdl::pin VSS 0 -0.22 2.88 0.22 inout ground
    sdl::pin VSS 0 7.34 2.88 7.78 inout ground
    sdl::abstract
}
