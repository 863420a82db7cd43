# Drawing helpers for the cell layouts
namespace eval sdl {}

# Place a kit transistor with its Activ lower-left corner at (ax, ay)
# Returns a dict: gates (x centres), cols (S/D x centres), y1, y2 (Activ)
proc sdl::fet {name kind w nf ax ay {topc 0} {botc 0}} {
    # generator offsets from the instance corner to the Activ corner
    if {$kind eq "nmos"} {
        set dx 0.0
    } else {
        set dx 0.31
    }
    if {$botc} {
        set dy 0.37
    } elseif {$kind eq "nmos"} {
        set dy 0.18
    } else {
        set dy 0.31
    }
    set x0 [expr {$ax - $dx + $sdl::ox}]
    set y0 [expr {$ay - $dy}]
    box ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell sg13g2::sg13_lv_$kind $name$sdl::tag w $w l 0.13 nf $nf m 1 \
        topc $topc botc $botc guard 0 viasrc 0 viadrn 0 viagate 0

    set gates {}
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend cols [expr {$ax + 0.15 + 0.51 * $i}]
        if {$i < $nf} {lappend gates [expr {$ax + 0.405 + 0.51 * $i}]}
    }
    return [dict create gates $gates cols $cols y1 $ay y2 [expr {$ay + $w}]]
}

# Poly contact at (x, y) with its poly and first-metal pads
proc sdl::pcont {x y} {
    sdl::rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    sdl::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    sdl::rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Via1 centred at (x, y)
proc sdl::via {x y} {
    sdl::rect via1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# Via2 centred at (x, y)
proc sdl::via2 {x y} {
    sdl::rect via2 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# Vertical wire of the given width centred on x
proc sdl::vwire {layer x y1 y2 {width 0.26}} {
    set h [expr {$width / 2.0}]
    sdl::rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Labelled first-metal port
proc sdl::pin {name x1 y1 x2 y2 dir use} {
    set x1 [expr {$x1 + $sdl::ox}]
    set x2 [expr {$x2 + $sdl::ox}]
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c metal1
    port make
    port class $dir
    port use $use
}

# Abstract properties shared by every row cell
proc sdl::abstract {} {
    # Set the pSD hints twice. Magic 8.3.629 once kept only the first of the four strips
    # from the first setting (in sdl_xor2_1), which left pSD.b notches where cells abut
    property MASKHINTS_PSD [join $sdl::hints]
    property MASKHINTS_PSD [join $sdl::hints]
    property LEFclass CORE
    property LEFsite DoubleSite
    property LEFsymmetry "X Y"
}

# Via1 of the kit's size at (x, y): Magic's 0.20 um via box holds the 0.19 cut, and
# Metal1 and Metal2 run 0.29 um along h or v, as the router's own vias
proc sdl::via1 {x y m1 m2} {
    foreach {layer dir short} [list metal1 $m1 0.105 metal2 $m2 0.10] {
        if {$dir eq "h"} {
            sdl::rect $layer [expr {$x - 0.145}] [expr {$y - $short}] [expr {$x + 0.145}] [expr {$y + $short}]
        } else {
            sdl::rect $layer [expr {$x - $short}] [expr {$y - 0.145}] [expr {$x + $short}] [expr {$y + 0.145}]
        }
    }
    sdl::rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# NMOS with first metal only over its contact columns; the caller adds the enclosure
# that Cont needs on two opposite sides
proc sdl::narrow {name w nf ax ay} {
    set ax [expr {$ax + $sdl::ox}]
    box ${ax}um [expr {$ay - 0.18}]um ${ax}um [expr {$ay - 0.18}]um
    magic::gencell sg13g2::sg13_lv_nmos $name$sdl::tag w $w l 0.13 nf $nf m 1 \
        topc 0 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0 metal_surround 0
}

# Single-finger NMOS turned 90 degrees; (x, y) is the lower-left corner of its
# outline, gate poly from x to x + 0.66 at y + 0.34, Activ from x + 0.18
proc sdl::turned {name w x y} {
    set x [expr {$x + $sdl::ox}]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::sg13_lv_nmos $name$sdl::tag w $w l 0.13 nf 1 m 1 \
        topc 0 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0
    select cell $name$sdl::tag
    rotate 90
    select clear
}
