# Second method for the delay bench: the Liberty tables at the bench's point
# usage: tclsh bench/delay_check.tcl BENCH_LOG SDL_LIBERTY KIT_LIBERTY [BOUND]
# Exits 1 when it cannot run and 3 when a figure lies outside the bound either way.
set root [file normalize [file dirname [info script]]/..]
source $root/char/second.tcl

namespace eval delay_check {
    # bench over Liberty must lie within this factor either way
    variable bound 1.15

    # SDL gates: cell, outputs and the pairs that the bench resolves last through a CMPG
    variable gates {
        and2 {cell sdl_and2_1 outputs {QH QL} pairs {a b}}
        xor2 {cell sdl_xor2_1 outputs {QH QL} pairs {a b}}
        mcc4 {cell sdl_mcc4_1 outputs {C4H C4L} pairs {g0}}
    }
    variable completion {cell sdl_cmpg_1 output CMP clock CLKB inputs {QH QL}}

    # Kit gates: each input with the when conditions of the states the bench runs
    # (none: every arc of the input)
    variable kit_gates {
        and2 {cell sg13g2_and2_1 inputs {A {} B {}}}
        xor2 {cell sg13g2_xor2_1 inputs {A {!B B} B {!A A}}}
    }

    # The ripple carry: bit 0 from its generate with no carry in, the others from their carry in
    variable carry {cell sg13g2_a21o_1 bits 4 first {B1 {(!A1*!A2)}} next {A2 {!B1}} load_pin A2}
}

# Figures printed as "name = number" in a bench log
proc delay_check::figures {path} {
    return [measure::log_figures $path]
}

# Read a Liberty file in ns and pF
proc delay_check::library {path} {
    set library [second::parse_liberty [views::slurp $path Liberty]]
    if {[second::attribute $library time_unit] ne "1ns"} {
        error "$path: time unit is not 1ns"
    }
    set load_unit [string tolower [join [second::attribute $library capacitive_load_unit]]]
    if {$load_unit ne "1 pf"} {
        error "$path: capacitive load unit is not 1 pf"
    }
    return $library
}

# Numbers of a Liberty index or values row
proc delay_check::numbers {text what} {
    set values [lmap word [split $text ,] {string trim $word}]
    foreach value $values {
        if {![measure::finite $value]} {
            error "garbled $what: '$value'"
        }
    }
    return $values
}

# Bilinear interpolation in a table over index_1 (x) and index_2 (y), within its grid
proc delay_check::interpolate {index_1 index_2 rows x y} {
    set spans {}
    foreach axis [list $index_1 $index_2] at [list $x $y] {
        if {[llength $axis] < 2} {
            error "an index holds fewer than two points"
        }
        set found {}
        for {set i 0} {$i < [llength $axis] - 1} {incr i} {
            set low [lindex $axis $i]
            set high [lindex $axis [expr {$i + 1}]]
            if {$high <= $low} {
                error "index not in rising order at $high"
            }
            if {$found eq "" && $at >= $low && $at <= $high} {
                set found [list $i [expr {double($at - $low) / ($high - $low)}]]
            }
        }
        if {$found eq ""} {
            error "$at lies outside the index from [lindex $axis 0] to [lindex $axis end]"
        }
        lappend spans $found
    }
    if {[llength $rows] != [llength $index_1]} {
        error "[llength $rows] rows for [llength $index_1] points of index_1"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            error "a row of [llength $row] values for [llength $index_2] points of index_2"
        }
    }
    lassign $spans xs ys
    lassign $xs i u
    lassign $ys j v
    set corner00 [lindex $rows $i $j]
    set corner01 [lindex $rows $i [expr {$j + 1}]]
    set corner10 [lindex $rows [expr {$i + 1}] $j]
    set corner11 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $corner00 + (1 - $u) * $v * $corner01
        + $u * (1 - $v) * $corner10 + $u * $v * $corner11}]
}

# A delay or transition table at a slew (ns) and load (pF), checked against its template's axes
proc delay_check::lookup {library timing name slew load} {
    set table [second::child $timing $name ""]
    set template [second::child $library lu_table_template [dict get $table name]]
    if {[second::attribute $template variable_1] ne "input_net_transition"
            || [second::attribute $template variable_2] ne "total_output_net_capacitance"} {
        error "template [dict get $table name] is not over input_net_transition and total_output_net_capacitance"
    }
    set index_1 [delay_check::numbers [join [second::attribute $table index_1]] "$name index_1"]
    set index_2 [delay_check::numbers [join [second::attribute $table index_2]] "$name index_2"]
    set rows [lmap row [second::attribute $table values] {delay_check::numbers $row "$name values"}]
    return [delay_check::interpolate $index_1 $index_2 $rows $slew $load]
}

# Timing groups of an output related to a pin, those of the named when conditions when given
proc delay_check::timings {cell output related whens} {
    set pin [second::child $cell pin $output]
    set found {}
    foreach timing [second::children $pin timing] {
        if {[dict exists $timing attributes related_pin] && [dict get $timing attributes related_pin] eq $related} {
            lappend found $timing
        }
    }
    if {[llength $whens] == 0} {
        if {[llength $found] == 0} {
            error "[dict get $cell name] has no arc from $related to $output"
        }
        return $found
    }
    set chosen {}
    foreach when $whens {
        set matches {}
        foreach timing $found {
            if {[dict exists $timing attributes when]
                    && [string map {" " ""} [dict get $timing attributes when]] eq [string map {" " ""} $when]} {
                lappend matches $timing
            }
        }
        if {[llength $matches] != 1} {
            error "[dict get $cell name] has [llength $matches] arcs from $related to $output when $when, not one"
        }
        lappend chosen [lindex $matches 0]
    }
    return $chosen
}

# Delay and output transition of the slowest of the arcs, for the output's edge
proc delay_check::arc {library cell output related whens edge slew load} {
    set worst {}
    foreach timing [delay_check::timings $cell $output $related $whens] {
        set delay [delay_check::lookup $library $timing cell_$edge $slew $load]
        if {$worst eq "" || $delay > [lindex $worst 0]} {
            set worst [list $delay [delay_check::lookup $library $timing ${edge}_transition $slew $load]]
        }
    }
    return $worst
}

# Capacitance of an input pin for the edge that drives it, in pF
proc delay_check::capacitance {cell pin edge} {
    set group [second::child $cell pin $pin]
    if {[dict exists $group attributes ${edge}_capacitance]} {
        set value [dict get $group attributes ${edge}_capacitance]
    } else {
        set value [second::attribute $group capacitance]
    }
    if {![measure::finite $value] || $value <= 0} {
        error "[dict get $cell name] pin $pin has no positive capacitance"
    }
    return $value
}

# Liberty delay of every figure the bench prints, in ps: dict name -> value
proc delay_check::liberty {sdl kit slew load} {
    variable gates
    variable kit_gates
    variable completion
    variable carry
    set delays [dict create]
    set cmpg [second::child $sdl cell [dict get $completion cell]]

    # SDL gates from CLKB, and through a CMPG whose CMP falls into CLKB
    dict for {name gate} $gates {
        set cell [second::child $sdl cell [dict get $gate cell]]
        set clock [dict get $completion clock]
        set clock_load [delay_check::capacitance $cell $clock fall]
        foreach output [dict get $gate outputs] {
            set out [string tolower $output]
            lassign [delay_check::arc $sdl $cell $output $clock {} rise $slew $load] delay
            dict set delays ${name}_clkb_${out}_ps [expr {$delay * 1e3}]

            set through {}
            foreach input [dict get $completion inputs] {
                lassign [delay_check::arc $sdl $cmpg [dict get $completion output] $input {} fall $slew $clock_load] first transition
                lassign [delay_check::arc $sdl $cell $output $clock {} rise $transition $load] second
                lappend through [expr {($first + $second) * 1e3}]
            }
            foreach pair [dict get $gate pairs] {
                dict set delays ${name}_${pair}_${out}_ps [tcl::mathfunc::max {*}$through]
            }
        }
    }

    # kit gates, the slowest of the named states
    dict for {name gate} $kit_gates {
        set cell [second::child $kit cell [dict get $gate cell]]
        dict for {input whens} [dict get $gate inputs] {
            foreach edge {rise fall} {
                lassign [delay_check::arc $kit $cell X $input $whens $edge $slew $load] delay
                dict set delays kit_${name}_[string tolower $input]_${edge}_ps [expr {$delay * 1e3}]
            }
        }
    }

    # the ripple carry, stage by stage, each loaded by the next one's carry pin
    set cell [second::child $kit cell [dict get $carry cell]]
    foreach edge {rise fall} {
        set total 0.0
        set transition $slew
        for {set bit 0} {$bit < [dict get $carry bits]} {incr bit} {
            lassign [dict get $carry [expr {$bit == 0 ? "first" : "next"}]] input when
            if {$bit == [dict get $carry bits] - 1} {
                set stage_load $load
            } else {
                set stage_load [delay_check::capacitance $cell [dict get $carry load_pin] $edge]
            }
            lassign [delay_check::arc $kit $cell X $input [list $when] $edge $transition $stage_load] delay transition
            set total [expr {$total + $delay}]
        }
        dict set delays kit_carry_${edge}_ps [expr {$total * 1e3}]
    }
    return $delays
}

# Every bench figure beside its Liberty delay: a list of name, bench, Liberty, ratio, verdict
proc delay_check::compare {figures delays bound} {
    set rows {}
    dict for {name value} $figures {
        if {$name in {slew_ps load_ff}} continue
        if {![dict exists $delays $name]} {
            error "no Liberty delay for the bench's figure $name"
        }
        lassign [second::judge $value [dict get $delays $name] $bound] ratio verdict
        lappend rows [list $name $value [dict get $delays $name] $ratio $verdict]
    }
    dict for {name value} $delays {
        if {![dict exists $figures $name]} {
            error "the bench printed no $name"
        }
    }
    return $rows
}

# The bench's point in ns and pF
proc delay_check::point {figures} {
    foreach name {slew_ps load_ff} {
        if {![dict exists $figures $name]} {
            error "the bench printed no $name"
        }
    }
    return [list [expr {[dict get $figures slew_ps] * 1e-3}] [expr {[dict get $figures load_ff] * 1e-3}]]
}

proc delay_check::main {log sdl_path kit_path bound} {
    set figures [delay_check::figures $log]
    lassign [delay_check::point $figures] slew load
    puts "delay check: $log at [format %g $slew] ns and [format %g $load] pF"
    set delays [delay_check::liberty [delay_check::library $sdl_path] [delay_check::library $kit_path] $slew $load]
    set failed 0
    set rows [delay_check::compare $figures $delays $bound]
    foreach row $rows {
        lassign $row name value delay ratio verdict
        puts [format "%-4s %-24s bench %8.2f ps  Liberty %8.2f ps  ratio %.3f" $verdict $name $value $delay $ratio]
        if {$verdict ne "pass"} {incr failed}
    }
    puts "delay check: $failed of [llength $rows] figures outside a factor of $bound"
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3 || [llength $argv] > 4} {
        puts stderr "usage: tclsh bench/delay_check.tcl BENCH_LOG SDL_LIBERTY KIT_LIBERTY \[BOUND\]"
        exit 2
    }
    lassign $argv log sdl_path kit_path bound
    if {$bound eq ""} {set bound $delay_check::bound}
    if {[catch {delay_check::main $log $sdl_path $kit_path $bound} failed]} {
        puts stderr "delay check: $failed"
        exit 1
    }
    exit [expr {$failed ? 3 : 0}]
}
