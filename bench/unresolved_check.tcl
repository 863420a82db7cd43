# Second method for the unresolved bench
# usage: tclsh bench/unresolved_check.tcl SIGNOFF_LOG FOLDER [LIMIT_PCT]
# Exits 1 when it cannot run and 3 when the two methods differ by more than the limit.
set root [file normalize [file dirname [info script]]/..]
source $root/char/measure.tcl
source $root/scripts/spice.tcl

# The bench times AH from CLKB's 50% point in its deck. This check does not share that
# arithmetic: it sweeps AH over a few offsets, measures each offset on the waveforms from
# CLKB's 50% crossing to AH's, and interpolates the peak at exactly 50 ps. A bench that
# times AH from another point of the CLKB edge lands elsewhere on this curve. The rail
# that must stay low is the one that a run with AH resolved early ends low, so a swapped
# rail shows, and peaks are divided by the corner's supply in signoff/sdl.limits.toml, so
# a fraction of another supply shows. Gear integration replaces the bench's default.
namespace eval unresolved {
    variable offsets_ps {30 45 55 70}
    variable early_ps -400
    variable late_ps 50
    variable clkb_start_ps 1000
    variable edge_ps 40
}

# Figures printed as "name = number" in a bench's run log
proc unresolved::figures {path} {
    return [measure::log_figures $path]
}

# One figure of a log's figures, failing when the bench did not print it
proc unresolved::figure {figures name path} {
    if {![dict exists $figures $name]} {
        error "no $name in $path"
    }
    return [dict get $figures $name]
}

# Process, supply and temperature of a named corner in the limits file
proc unresolved::corner {limits name} {
    set text [views::slurp $limits {limits file}]

    # split into tables at each header line
    set tables {}
    set header {}
    set body {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\[} $line]} {
            lappend tables $header $body
            set header [string trim $line]
            set body {}
        } else {
            append body $line \n
        }
    }
    lappend tables $header $body

    set found {}
    foreach {header body} $tables {
        if {$header ne {[[corner]]}} continue
        if {![regexp -line {^\s*name\s*=\s*"([^"]*)"\s*$} $body -> corner_name] || $corner_name ne $name} continue
        if {$found ne ""} {
            error "corner $name appears twice in $limits"
        }
        set found [dict create]
        foreach key {process vdd temp} {
            if {![regexp -line "^\\s*$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?\\s*\$" $body -> value]} {
                error "corner $name in $limits has no $key"
            }
            dict set found $key $value
        }
        if {[dict get $found process] ni {tt ss ff sf fs}} {
            error "corner $name in $limits has process '[dict get $found process]', which the kit's models have no section for"
        }
        if {![string is double -strict [dict get $found vdd]] || [dict get $found vdd] <= 0} {
            error "corner $name in $limits has a garbled supply '[dict get $found vdd]'"
        }
        if {![string is double -strict [dict get $found temp]]} {
            error "corner $name in $limits has a garbled temperature '[dict get $found temp]'"
        }
    }
    if {$found eq ""} {
        error "no corner $name in $limits"
    }
    return $found
}

# Deck with AH's edge starting offset ps after CLKB's, both edges alike
proc unresolved::deck {netlist corner offset_ps} {
    global env
    variable clkb_start_ps
    variable edge_ps
    set vdd [dict get $corner vdd]
    set fall_start [format %gp $clkb_start_ps]
    set fall_end [format %gp [expr {$clkb_start_ps + $edge_ps}]]
    set rise_start [format %gp [expr {$clkb_start_ps + $offset_ps}]]
    set rise_end [format %gp [expr {$clkb_start_ps + $offset_ps + $edge_ps}]]
    set stop [format %gp [expr {$clkb_start_ps + 1000}]]
    set lines [list "* sdl_and2_1 with pair A resolving near the fall of CLKB, second method"]
    lappend lines ".lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_[dict get $corner process]"
    lappend lines ".include $netlist" ".temp [dict get $corner temp]"
    lappend lines "xdut AH AL BH BL CLKB QH QL VDD 0 sdl_and2_1"
    lappend lines "vdd VDD 0 $vdd" "cqh QH 0 5f" "cql QL 0 5f"
    lappend lines "vclkb CLKB 0 PWL(0 $vdd $fall_start $vdd $fall_end 0)"
    lappend lines "vbh BH 0 PWL(0 0 500p 0 540p $vdd)" "vbl BL 0 0" "val AL 0 0"
    lappend lines "vah AH 0 PWL(0 0 $rise_start 0 $rise_end $vdd)"
    lappend lines ".option noinit method=gear" ".control" "set wr_singlescale" "set wr_vecnames"
    lappend lines "tran 0.5p $stop" "wrdata waves.txt v(clkb) v(ah) v(qh) v(ql)" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Offset of AH's 50% point after CLKB's, the peaks and the final levels of both rails
proc unresolved::measure {waves vdd} {
    foreach name {time v(clkb) v(ah) v(qh) v(ql)} {
        if {![dict exists $waves $name]} {
            error "no $name in the waveforms"
        }
    }
    set times [dict get $waves time]
    set half [expr {$vdd / 2.0}]
    set clkb [measure::cross $times [dict get $waves v(clkb)] $half fall]
    set ah [measure::cross $times [dict get $waves v(ah)] $half rise]
    set result [dict create late_ps [expr {($ah - $clkb) * 1e12}]]
    foreach rail {qh ql} {
        set values [dict get $waves v($rail)]
        dict set result peak_$rail [expr {[measure::worst $values] / $vdd}]
        dict set result end_$rail [expr {[lindex $values end] / $vdd}]
    }
    return $result
}

# The rail that a fully resolved run ends low, while the other ends high
proc unresolved::low_rail {measured} {
    set qh [dict get $measured end_qh]
    set ql [dict get $measured end_ql]
    if {$qh > 0.8 && $ql < 0.1} {return ql}
    if {$ql > 0.8 && $qh < 0.1} {return qh}
    error [format "the resolved run ends with QH at %.2f and QL at %.2f of VDD, not one high and one low" $qh $ql]
}

# Value at x by straight lines between points {x y} in rising order of x
proc unresolved::interpolate {points x} {
    if {[llength $points] < 2} {
        error "fewer than two points to interpolate"
    }
    set previous {}
    foreach point $points {
        lassign $point px py
        if {[llength $point] != 2 || ![string is double -strict $px] || ![string is double -strict $py]} {
            error "garbled point '$point'"
        }
        if {$previous ne "" && $px <= [lindex $previous 0]} {
            error "points not in rising order at $px"
        }
        set previous $point
    }
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        lassign $left lx ly
        lassign $right rx ry
        if {$x >= $lx && $x <= $rx} {
            return [expr {$ly + ($ry - $ly) * ($x - $lx) / ($rx - $lx)}]
        }
    }
    error "$x lies outside the points from [lindex $points 0 0] to [lindex $points end 0]"
}

# Run one deck in its own folder and measure it
proc unresolved::run {netlist corner offset_ps folder} {
    spice::run $folder [unresolved::deck $netlist $corner $offset_ps]
    return [unresolved::measure [measure::read_wrdata $folder/waves.txt] [dict get $corner vdd]]
}

# Peak of the rail that must stay low with AH 50 ps after CLKB, as a fraction of VDD
proc unresolved::simulate {root corner folder} {
    variable offsets_ps
    variable early_ps
    variable late_ps
    set netlist $root/build/extracted/sdl_and2_1.spice
    if {![file readable $netlist]} {
        error "missing extracted netlist: $netlist"
    }

    # find the low rail with AH resolved early
    set reference [unresolved::run $netlist $corner $early_ps $folder/reference]
    set rail [unresolved::low_rail $reference]
    puts [format "unresolved: AH at %+.0f ps from CLKB's 50%% point, QH ends at %.2f and QL at %.2f of VDD, so %s must stay low" \
        [dict get $reference late_ps] [dict get $reference end_qh] [dict get $reference end_ql] [string toupper $rail]]

    # sweep AH about the late case
    set points {}
    foreach offset $offsets_ps {
        set measured [unresolved::run $netlist $corner $offset $folder/late_$offset]
        set late [dict get $measured late_ps]
        set peak [dict get $measured peak_$rail]
        puts [format "unresolved: AH %.1f ps after CLKB's 50%% point, peak of %s %.4f of VDD" $late [string toupper $rail] $peak]
        lappend points [list $late $peak]
    }
    return [unresolved::interpolate $points $late_ps]
}

# Percentage by which the second method departs from the bench
proc unresolved::error_pct {bench simulated} {
    foreach value [list $bench $simulated] {
        if {![string is double -strict $value] || $value <= 0} {
            error "figures must be positive numbers, not '$value'"
        }
    }
    return [expr {100.0 * ($simulated - $bench) / $bench}]
}

# Exit code for a difference in percent: 0 inside the limit, 3 past it
proc unresolved::verdict {error limit} {
    if {![string is double -strict $error] || ![string is double -strict $limit]} {
        error "garbled difference '$error' or limit '$limit'"
    }
    return [expr {abs($error) > $limit ? 3 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh bench/unresolved_check.tcl SIGNOFF_LOG FOLDER \[LIMIT_PCT\]"
        exit 2
    }
    lassign $argv log folder limit
    if {$limit eq ""} {set limit 10}
    if {[catch {
        set figures [unresolved::figures $log]
        set bench [unresolved::figure $figures wrong_rail_late50 $log]
        set name [file tail [file dirname [file normalize $log]]]
        set corner [unresolved::corner $root/signoff/sdl.limits.toml $name]
        puts "unresolved: corner $name, [dict get $corner process] at [dict get $corner vdd] V and [dict get $corner temp] C"
        set simulated [unresolved::simulate $root $corner $folder]
        set error [unresolved::error_pct $bench $simulated]
        set code [unresolved::verdict $error $limit]
    } message]} {
        puts stderr "unresolved: $message"
        exit 1
    }
    puts [format "unresolved: low rail's peak with AH 50 ps late: bench %.4f, second method %.4f of VDD, %+.1f%% (limit %s%%)" \
        $bench $simulated $error $limit]
    exit $code
}
