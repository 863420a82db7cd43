# Pin access and Metal2 budget of cell abstracts
source [file join [file dirname [file normalize [info script]]] views.tcl]

namespace eval access {
    # Every length below is in nm, and LEF coordinates are rounded to nm on reading.
    variable pitch 480
    variable offset 240
    variable row 420
    variable cut 95
    variable m1_pads {{145 105} {105 145}}
    variable m2_pads {{145 100} {100 145}}
    variable m1_space 180
    variable m2_space 210
    variable wire 200
    variable strap_slack 2.5
    variable min_points 2
    variable rails {VDD VSS}
}

# Split a LEF file into words, each with its line number
proc access::words {path} {
    set words {}
    set number 0
    foreach line [split [views::slurp $path LEF] \n] {
        incr number
        set hash [string first # $line]
        if {$hash >= 0} {set line [string range $line 0 [expr {$hash - 1}]]}
        foreach word [regexp -all -inline {\S+} $line] {
            lappend words [list $word $number]
        }
    }
    return $words
}

# Names of the macros in a LEF file
proc access::macros {path} {
    set words [access::words $path]
    set names {}
    for {set i 0} {$i < [llength $words] - 1} {incr i} {
        if {[lindex $words $i 0] eq "MACRO"} {lappend names [lindex $words [expr {$i + 1}] 0]}
    }
    if {![llength $names]} {error "$path: no MACRO"}
    return $names
}

# Convert a LEF number in um to nm
proc access::nm {value where} {
    if {![string is double -strict $value]} {error "$where: '$value' is no number"}
    return [expr {round($value * 1000.0)}]
}

# Format nm as um
proc access::um {value} {
    format %.3f [expr {$value / 1000.0}]
}

# Words of one statement up to its semicolon
proc access::statement {path words indexVar} {
    upvar 1 $indexVar i
    set start $i
    set found {}
    while {$i < [llength $words]} {
        set word [lindex $words $i 0]
        incr i
        if {$word eq ";"} {return $found}
        if {$word eq "END"} {break}
        lappend found $word
    }
    error "$path:[lindex $words $start 1]: statement '[lindex $words $start 0]' has no closing ;"
}

# Geometry block of a PORT or OBS: dict layer -> rectangles in nm
proc access::geometry {path words indexVar what} {
    upvar 1 $indexVar i
    set layers [dict create]
    set layer ""
    while {$i < [llength $words]} {
        lassign [lindex $words $i] word line
        if {$word eq "END"} {
            incr i
            return $layers
        }
        set body [access::statement $path $words i]
        switch -- $word {
            LAYER {
                if {[llength $body] < 2} {error "$path:$line: LAYER without a name in $what"}
                set layer [lindex $body 1]
                if {![dict exists $layers $layer]} {dict set layers $layer {}}
            }
            RECT {
                if {$layer eq ""} {error "$path:$line: RECT before any LAYER in $what"}
                set numbers [lrange $body 1 end]
                if {[lindex $numbers 0] eq "MASK"} {set numbers [lrange $numbers 2 end]}
                if {[llength $numbers] != 4} {error "$path:$line: garbled RECT in $what: [join $body]"}
                foreach value $numbers {
                    if {![string is double -strict $value]} {error "$path:$line: garbled RECT in $what: [join $body]"}
                }
                lassign [lmap value $numbers {access::nm $value "$path:$line"}] x1 y1 x2 y2
                dict lappend layers $layer [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                    [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
            }
            CLASS {}
            default {
                # Refuse geometry this reader does not measure rather than drop it
                error "$path:$line: unsupported $word in $what"
            }
        }
    }
    error "$path: $what has no END"
}

# One MACRO of a LEF file: dict name, width, height, pins, obs
proc access::read {path name} {
    set words [access::words $path]
    set count [llength $words]

    # Find the macro
    set i 0
    while {$i < $count - 1} {
        if {[lindex $words $i 0] eq "MACRO" && [lindex $words [expr {$i + 1}] 0] eq $name} break
        incr i
    }
    if {$i >= $count - 1} {error "$path: no MACRO $name"}
    incr i 2

    # Walk its statements and blocks
    set macro [dict create name $name pins {} obs {}]
    set closed 0
    while {$i < $count} {
        lassign [lindex $words $i] word line
        switch -- $word {
            END {
                if {[lindex $words [expr {$i + 1}] 0] ne $name} {
                    error "$path:$line: END of MACRO $name expected"
                }
                set closed 1
                break
            }
            PIN {
                set pin [lindex $words [expr {$i + 1}] 0]
                incr i 2
                set entry [dict create direction "" use "" layers {}]
                while {1} {
                    if {$i >= $count} {error "$path: PIN $pin has no END"}
                    lassign [lindex $words $i] word line
                    if {$word eq "END"} {
                        if {[lindex $words [expr {$i + 1}] 0] ne $pin} {error "$path:$line: END of PIN $pin expected"}
                        incr i 2
                        break
                    }
                    if {$word eq "PORT"} {
                        incr i
                        set port [access::geometry $path $words i "PORT of $pin"]
                        dict for {layer rects} $port {
                            dict set entry layers $layer [concat [access::lookup [dict get $entry layers] $layer] $rects]
                        }
                        continue
                    }
                    set body [access::statement $path $words i]
                    if {$word in {DIRECTION USE}} {dict set entry [string tolower $word] [lindex $body 1]}
                }
                if {[dict exists $macro pins $pin]} {error "$path: PIN $pin appears twice in $name"}
                dict set macro pins $pin $entry
            }
            OBS {
                incr i
                set obs [access::geometry $path $words i "OBS of $name"]
                dict for {layer rects} $obs {
                    dict set macro obs $layer [concat [access::lookup [dict get $macro obs] $layer] $rects]
                }
            }
            SIZE {
                set body [access::statement $path $words i]
                if {[llength $body] != 4 || [lindex $body 2] ne "BY"} {error "$path:$line: garbled SIZE in $name"}
                dict set macro width [access::nm [lindex $body 1] "$path:$line"]
                dict set macro height [access::nm [lindex $body 3] "$path:$line"]
            }
            default {
                access::statement $path $words i
            }
        }
    }
    if {!$closed} {error "$path: MACRO $name has no END"}

    # Check the outline
    if {![dict exists $macro width]} {error "$path: MACRO $name has no SIZE"}
    variable pitch
    set width [dict get $macro width]
    if {$width <= 0 || $width % $pitch != 0} {
        error "$path: MACRO $name is [access::um $width] um wide, not a whole number of sites"
    }
    if {[dict get $macro height] <= 0} {error "$path: MACRO $name has a height of [access::um [dict get $macro height]] um"}
    return $macro
}

# Value of a dict key, empty when absent
proc access::lookup {table key} {
    if {[dict exists $table $key]} {return [dict get $table $key]}
    return {}
}

# Rectangles of one layer of one pin
proc access::pin_shapes {macro pin layer} {
    access::lookup [dict get $macro pins $pin layers] $layer
}

# Rectangles of one layer over every pin and the OBS
proc access::all_shapes {macro layer} {
    set rects [access::lookup [dict get $macro obs] $layer]
    dict for {pin entry} [dict get $macro pins] {
        lappend rects {*}[access::lookup [dict get $entry layers] $layer]
    }
    return $rects
}

# Gaps in x and y between two rectangles, 0 where they overlap
proc access::gaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    list [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}] [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
}

# Spacing of at least the given rule from every rectangle
proc access::clear {rect others rule} {
    # Measure corner to corner as the kit's M1.b and M2.b do, not by the larger gap
    foreach other $others {
        lassign [access::gaps $rect $other] dx dy
        if {$dx * $dx + $dy * $dy < $rule * $rule} {return 0}
    }
    return 1
}

# Whether two rectangles overlap or touch
proc access::touching {a b} {
    expr {[access::gaps $a $b] eq {0 0}}
}

# Whether a rectangle lies wholly inside the union of others
proc access::covered {rect rects} {
    lassign $rect x1 y1 x2 y2

    # Clip the shapes to the rectangle
    set clipped {}
    set xs [list $x1 $x2]
    set ys [list $y1 $y2]
    foreach other $rects {
        lassign $other ox1 oy1 ox2 oy2
        set cx1 [expr {max($x1, $ox1)}]
        set cy1 [expr {max($y1, $oy1)}]
        set cx2 [expr {min($x2, $ox2)}]
        set cy2 [expr {min($y2, $oy2)}]
        if {$cx1 >= $cx2 || $cy1 >= $cy2} continue
        lappend clipped [list $cx1 $cy1 $cx2 $cy2]
        lappend xs $cx1 $cx2
        lappend ys $cy1 $cy2
    }

    # Test every cell of the grid their edges make
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set left [lindex $xs $i]
        set right [lindex $xs [expr {$i + 1}]]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set bottom [lindex $ys $j]
            set top [lindex $ys [expr {$j + 1}]]
            set inside 0
            foreach piece $clipped {
                lassign $piece cx1 cy1 cx2 cy2
                if {$cx1 <= $left && $cx2 >= $right && $cy1 <= $bottom && $cy2 >= $top} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {return 0}
        }
    }
    return 1
}

# Rectangle of the given half sizes around a point
proc access::box {x y half} {
    lassign $half hx hy
    list [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# Vertical track positions of a cell in nm
proc access::tracks {macro} {
    variable pitch
    variable offset
    set found {}
    for {set k 0} {$k < [dict get $macro width] / $pitch} {incr k} {
        lappend found [expr {$offset + $pitch * $k}]
    }
    return $found
}

# Horizontal track positions of a cell in nm
proc access::rows {macro} {
    variable row
    set found {}
    for {set y 0} {$y <= [dict get $macro height]} {incr y $row} {
        lappend found $y
    }
    return $found
}

# Metal1 of other nets, as seen from one pin
proc access::foreign_metal1 {macro pin} {
    set own [access::pin_shapes $macro $pin Metal1]
    set others {}
    dict for {name entry} [dict get $macro pins] {
        if {$name ne $pin} {lappend others {*}[access::lookup [dict get $entry layers] Metal1]}
    }

    # Grow the pin's net through OBS that touches it, because Magic splits one net's metal into several rectangles
    set loose [access::lookup [dict get $macro obs] Metal1]
    set grown 1
    while {$grown} {
        set grown 0
        set rest {}
        foreach rect $loose {
            set joined 0
            foreach shape $own {
                if {[access::touching $rect $shape]} {
                    set joined 1
                    break
                }
            }
            if {$joined} {
                lappend own $rect
                set grown 1
            } else {
                lappend rest $rect
            }
        }
        set loose $rest
    }
    concat $others $loose
}

# Track crossings where the cut lands on one pin: {x y blocked} in um, blocked naming the layers with no clear pad
proc access::crossings {macro pin} {
    variable cut
    variable m1_pads
    variable m2_pads
    variable m1_space
    variable m2_space
    if {![dict exists $macro pins $pin]} {error "MACRO [dict get $macro name] has no PIN $pin"}
    set port [access::pin_shapes $macro $pin Metal1]
    set foreign [access::foreign_metal1 $macro $pin]
    set metal2 [access::all_shapes $macro Metal2]
    set found {}
    foreach x [access::tracks $macro] {
        foreach y [access::rows $macro] {
            # Land the cut on the port
            if {![access::covered [access::box $x $y [list $cut $cut]] $port]} continue

            # Fit one Metal1 and one Metal2 enclosure
            set blocked {}
            foreach {layer pads others rule} [list Metal1 $m1_pads $foreign $m1_space Metal2 $m2_pads $metal2 $m2_space] {
                set fits 0
                foreach half $pads {
                    if {[access::clear [access::box $x $y $half] $others $rule]} {
                        set fits 1
                        break
                    }
                }
                if {!$fits} {lappend blocked $layer}
            }
            lappend found [list [access::um $x] [access::um $y] $blocked]
        }
    }
    return $found
}

# Track crossings of one pin where a Via1 fits, as {x y} in um
proc access::points {macro pin} {
    set found {}
    foreach crossing [access::crossings $macro $pin] {
        lassign $crossing x y blocked
        if {![llength $blocked]} {lappend found [list $x $y]}
    }
    return $found
}

# Signal pins of a cell in file order
proc access::signals {macro} {
    variable rails
    lmap pin [dict keys [dict get $macro pins]] {
        if {$pin in $rails} continue
        set pin
    }
}

# Access points of every signal pin: dict pin -> points
proc access::pin_points {macro} {
    set table [dict create]
    foreach pin [access::signals $macro] {
        dict set table $pin [access::points $macro $pin]
    }
    return $table
}

# Metal2 tracks left free over the full height: dict tracks, free, met
proc access::budget {macro} {
    variable wire
    variable m2_space
    set reach [expr {$wire / 2 + $m2_space}]
    set metal2 [access::all_shapes $macro Metal2]
    set tracks [access::tracks $macro]
    set free {}
    foreach x $tracks {
        set blocked 0
        foreach rect $metal2 {
            lassign $rect x1 y1 x2 y2
            if {$x1 < $x + $reach && $x2 > $x - $reach} {
                set blocked 1
                break
            }
        }
        if {!$blocked} {lappend free [access::um $x]}
    }
    dict create tracks [lmap x $tracks {access::um $x}] free $free \
        met [expr {2 * [llength $free] >= [llength $tracks]}]
}

# Metal2 rectangles not centred on a track: {owner x1 y1 x2 y2 centre track}
proc access::off_track {macro} {
    variable strap_slack
    set owned {}
    foreach rect [access::lookup [dict get $macro obs] Metal2] {lappend owned OBS $rect}
    dict for {pin entry} [dict get $macro pins] {
        foreach rect [access::lookup [dict get $entry layers] Metal2] {lappend owned $pin $rect}
    }
    set tracks [access::tracks $macro]
    set found {}
    foreach {owner rect} $owned {
        lassign $rect x1 y1 x2 y2

        # Compare doubled values so a centre on the half nm stays exact
        set double [expr {$x1 + $x2}]
        set nearest [lindex $tracks 0]
        foreach x $tracks {
            if {abs($double - 2 * $x) < abs($double - 2 * $nearest)} {set nearest $x}
        }
        if {abs($double - 2 * $nearest) > 2 * $strap_slack} {
            lappend found [list $owner {*}[lmap value $rect {access::um $value}] \
                [format %.4f [expr {$double / 2000.0}]] [access::um $nearest]]
        }
    }
    return $found
}

# Rules a cell breaks, one line each
proc access::failures {macro} {
    variable min_points
    set name [dict get $macro name]
    set problems {}
    dict for {pin points} [access::pin_points $macro] {
        if {[llength $points] < $min_points} {
            lappend problems "$name/$pin has access points [llength $points], needs $min_points"
        }
    }
    set budget [access::budget $macro]
    if {![dict get $budget met]} {
        lappend problems "$name leaves [llength [dict get $budget free]] of [llength [dict get $budget tracks]] Metal2 tracks free, under half"
    }
    foreach strap [access::off_track $macro] {
        lassign $strap owner x1 y1 x2 y2 centre track
        lappend problems "$name has a Metal2 rectangle of $owner ($x1 $y1 $x2 $y2) centred at x $centre, off track $track"
    }
    return $problems
}

# Print the findings of every macro of one file and return the failing ones
proc access::report {path} {
    variable min_points
    puts "reading $path"
    set failing {}
    foreach name [access::macros $path] {
        set macro [access::read $path $name]
        set sites [llength [access::tracks $macro]]
        puts "$name: $sites sites, [access::um [dict get $macro height]] um high"

        # Pins
        puts "  pin access (at least $min_points points a pin)"
        foreach pin [access::signals $macro] {
            set points {}
            set refused {}
            foreach crossing [access::crossings $macro $pin] {
                lassign $crossing x y blocked
                if {[llength $blocked]} {
                    lappend refused "($x,$y) [join $blocked +]"
                } else {
                    lappend points "($x,$y)"
                }
            }
            set verdict [expr {[llength $points] >= $min_points ? "ok" : "FAIL"}]
            puts [format "    %-6s %-4s access points %d: %s" $pin $verdict [llength $points] [join $points]]
            if {[llength $refused]} {
                puts "           cut lands but pad too close at [join $refused {, }]"
            }
        }

        # Metal2 budget
        set budget [access::budget $macro]
        set verdict [expr {[dict get $budget met] ? "ok" : "FAIL"}]
        puts "  Metal2 tracks free: [llength [dict get $budget free]] of [llength [dict get $budget tracks]] $verdict ([join [dict get $budget free]])"

        # Straps
        set straps [access::off_track $macro]
        puts "  Metal2 rectangles off track: [llength $straps]"
        foreach strap $straps {
            lassign $strap owner x1 y1 x2 y2 centre track
            puts "    $owner ($x1 $y1 $x2 $y2) centred at x $centre, nearest track $track"
        }

        set problems [access::failures $macro]
        if {[llength $problems]} {
            foreach problem $problems {puts "  FAIL: $problem"}
            puts "$name: fail"
            lappend failing $name
        } else {
            puts "$name: pass"
        }
    }
    return $failing
}

# Check every file named on the command line
proc access::main {paths} {
    if {![llength $paths]} {
        puts stderr "usage: tclsh scripts/access.tcl LEF..."
        return 1
    }
    set failing {}
    set bad {}
    foreach path $paths {
        if {[catch {access::report $path} result]} {
            puts "ERROR: $result"
            lappend bad $path
        } else {
            lappend failing {*}$result
        }
    }
    puts "access: cells failing [llength $failing], files unreadable [llength $bad]"
    return [expr {[llength $failing] || [llength $bad]}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [access::main $argv]
}
