# Carry chain topologies of sdl_mcc4_1
# usage: tclsh bench/mcc4_topology.tcl FOLDER
set root [file normalize [file dirname [info script]]/..]
source $root/char/measure.tcl
source $root/bench/corner_sim.tcl

namespace eval topology {
    variable vdd 1.2
    variable variants {
        chosen          "unbroken chain, restorers on every pair"
        broken_after_1  "broken after bit 1, bit 2 takes C2L and C2H"
        ripple          "broken after every bit"
        restorers_2_4   "unbroken, restorers on n2 and n4 only"
        wide_pass       "unbroken, pass devices 0.96 um"
    }
    variable figures {c4h_delay c1h_delay c4l_peak energy killed_c4l_delay killed_c4h_peak}
    variable chosen_figures {rebuild_c4h_delay}

    # seconds
    variable second_limit 1e-12
    variable rebuild_limit 0.1e-12
}

# Deck text with its includes made absolute and any CDL include written in line,
# its kit devices turned from M lines into subcircuit calls as ngspice needs them
proc topology::expand {path} {
    set text [views::slurp $path deck]
    set folder [file dirname [file normalize $path]]
    set lines {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            lappend lines $line
            continue
        }
        set included [file normalize [file join $folder $name]]
        if {![file readable $included]} {
            error "[file tail $path] includes a missing file: $name"
        }
        if {[string match -nocase *.cdl $included]} {
            set cdl [views::slurp $included schematic]
            regsub -all -line -nocase {^M} $cdl XM cdl
            lappend lines "* $name, M devices as X" [string trimright $cdl \n]
        } else {
            lappend lines ".include $included"
        }
    }
    return [join $lines \n]
}

# Figures of one run log, failing on a missing, garbled or repeated one
proc topology::read_log {log required} {
    set figures [corner::figures $log]
    corner::require $figures $required
    foreach name $required {
        if {![measure::finite [dict get $figures $name]]} {
            error "garbled figure: $name = [dict get $figures $name]"
        }
    }
    return $figures
}

# Variant with the least or the most of a figure; the first listed wins a tie
proc topology::pick {results figure direction} {
    if {$direction ni {least most}} {
        error "direction must be least or most, not $direction"
    }
    if {[dict size $results] == 0} {
        error "no results to pick from"
    }
    set best {}
    dict for {name figures} $results {
        if {![dict exists $figures $figure]} {
            error "$name has no figure $figure"
        }
        set value [dict get $figures $figure]
        if {![measure::finite $value]} {
            error "garbled $figure of $name: $value"
        }
        if {$best eq ""
            || ($direction eq "least" && $value < $best_value)
            || ($direction eq "most" && $value > $best_value)} {
            set best $name
            set best_value $value
        }
    }
    return $best
}

# C4H delay from the waveform by the characteriser's crossing code, held to the .meas figure
proc topology::second_method {waves_path meas_delay} {
    variable vdd
    variable second_limit
    set waves [measure::read_wrdata $waves_path]
    foreach name {v(clkb) v(c4h)} {
        if {![dict exists $waves $name]} {
            error "no $name in $waves_path"
        }
    }
    set delay [measure::delay [dict get $waves time] [dict get $waves v(clkb)] fall \
        [dict get $waves v(c4h)] rise $vdd 0]
    if {abs($delay - $meas_delay) > $second_limit} {
        error [format "C4H delay is %.2f ps by .meas but %.2f ps from the waveform, more than %.1f ps apart" \
            [expr {$meas_delay * 1e12}] [expr {$delay * 1e12}] [expr {$second_limit * 1e12}]]
    }
    return $delay
}

# The chain built from mcc4_bit.sp must time like the cell's own schematic
proc topology::check_rebuild {figures} {
    variable rebuild_limit
    set cell [dict get $figures c4h_delay]
    set rebuild [dict get $figures rebuild_c4h_delay]
    if {abs($cell - $rebuild) > $rebuild_limit} {
        error [format "the chain built from mcc4_bit.sp gives a C4H delay of %.2f ps, the cell's schematic %.2f ps; the bit no longer matches the CDL" \
            [expr {$rebuild * 1e12}] [expr {$cell * 1e12}]]
    }
}

# Table of every variant's figures, in ps, fractions of VDD and fJ
proc topology::table {results} {
    set lines [list "| Variant | C4H delay (ps) | C1H delay (ps) | C4L peak (VDD) | Energy (fJ) | Killed C4L delay (ps) | Killed C4H peak (VDD) |"]
    lappend lines "|---|---|---|---|---|---|---|"
    dict for {name figures} $results {
        lappend lines [format "| %s | %.1f | %.1f | %.3f | %.1f | %.1f | %.3f |" $name \
            [expr {[dict get $figures c4h_delay] * 1e12}] [expr {[dict get $figures c1h_delay] * 1e12}] \
            [dict get $figures c4l_peak] [expr {[dict get $figures energy] * 1e15}] \
            [expr {[dict get $figures killed_c4l_delay] * 1e12}] [dict get $figures killed_c4h_peak]]
    }
    return [join $lines \n]
}

# Run every variant's deck in its own folder and return the figures of each
proc topology::run_all {bench folder} {
    variable variants
    variable figures
    variable chosen_figures

    # check every deck before the first run
    foreach {name description} $variants {
        if {![file readable $bench/$name.sp]} {
            error "missing deck: $bench/$name.sp"
        }
    }
    set decks [dict create]
    foreach {name description} $variants {
        dict set decks $name [topology::expand $bench/$name.sp]
    }

    set results [dict create]
    foreach {name description} $variants {
        puts "mcc4_topology: $name ($description) in $folder/$name"
        set required $figures
        if {$name eq "chosen"} {lappend required {*}$chosen_figures}
        set log [spice::run $folder/$name [dict get $decks $name]]
        dict set results $name [topology::read_log $log $required]
    }

    # hold the chosen deck to the cell and to a second method
    set chosen [dict get $results chosen]
    topology::check_rebuild $chosen
    puts [format "mcc4_topology: chain from mcc4_bit.sp %.2f ps, cell %.2f ps" \
        [expr {[dict get $chosen rebuild_c4h_delay] * 1e12}] [expr {[dict get $chosen c4h_delay] * 1e12}]]
    set delay [topology::second_method $folder/chosen/waves.txt [dict get $chosen c4h_delay]]
    puts [format "mcc4_topology: chosen C4H delay %.3f ps by .meas, %.3f ps by char/measure.tcl" \
        [expr {[dict get $chosen c4h_delay] * 1e12}] [expr {$delay * 1e12}]]
    return $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh bench/mcc4_topology.tcl FOLDER"
        exit 2
    }
    if {[catch {
        set results [topology::run_all $root/bench/mcc4_topology [file normalize [lindex $argv 0]]]
        puts [topology::table $results]
        set fastest [topology::pick $results c4h_delay least]
        set highest [topology::pick $results c4l_peak most]
    } message]} {
        puts stderr "mcc4_topology: $message"
        exit 1
    }
    puts "mcc4_topology: fastest C4H in $fastest, highest C4L peak in $highest"
}
