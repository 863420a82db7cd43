# Waveform measurements for the characteriser
namespace eval measure {}

# Whether a word is a finite number; Tcl takes NaN and Inf as doubles
proc measure::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# Figures printed as "name = number" in a bench log: dict name -> value
proc measure::log_figures {path} {
    set text [views::slurp $path {bench log}]
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $text] {
        if {![measure::finite $value]} {
            error "garbled figure $name = $value in $path"
        }
        if {[dict exists $figures $name]} {
            error "figure $name printed twice in $path"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "no figures in $path"
    }
    return $figures
}

# Read an ngspice wrdata file (wr_singlescale, wr_vecnames): dict name -> list;
# a DC sweep's file has the scale v-sweep instead of time
proc measure::read_wrdata {path {scale time}} {
    if {![file readable $path]} {
        error "missing waveform file: $path"
    }
    set in [open $path]
    set header [gets $in]
    set names [regexp -all -inline {\S+} $header]
    if {[lindex $names 0] ne $scale || [llength $names] < 2} {
        close $in
        error "garbled waveform header in $path: $header"
    }
    set columns [lrepeat [llength $names] {}]
    set count [llength $names]
    while {[gets $in line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != $count} {
            close $in
            error "garbled waveform line in $path: $line"
        }
        for {set i 0} {$i < $count} {incr i} {
            set value [lindex $words $i]
            # Tcl takes NaN and Inf as doubles, and only they hold an n
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                close $in
                error "garbled value '$value' in $path"
            }
            lset columns $i [linsert [lindex $columns $i] end $value]
        }
    }
    close $in
    set waves [dict create]
    foreach name $names column $columns {
        dict set waves [string tolower $name] $column
    }
    if {[llength [dict get $waves $scale]] < 2} {
        error "waveform file $path holds fewer than two points"
    }
    return $waves
}

# Time of the first crossing of level in the given direction (rise or fall) after a time
proc measure::cross {times values level direction {after 0}} {
    set previous_t {}
    set previous_v {}
    foreach t $times v $values {
        if {$previous_t ne "" && $t > $after} {
            if {$direction eq "rise"} {
                set hit [expr {$previous_v < $level && $v >= $level}]
            } elseif {$direction eq "fall"} {
                set hit [expr {$previous_v > $level && $v <= $level}]
            } else {
                error "direction must be rise or fall, not $direction"
            }
            if {$hit} {
                set at [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
                if {$at >= $after} {return $at}
            }
        }
        set previous_t $t
        set previous_v $v
    }
    error "no $direction crossing of $level after $after"
}

# Delay from the input's 50% to the output's 50%, each in its own direction
proc measure::delay {times input in_dir output out_dir vdd after {input_pct 50} {output_pct 50}} {
    set start [measure::cross $times $input [expr {$vdd * $input_pct / 100.0}] $in_dir $after]
    set end [measure::cross $times $output [expr {$vdd * $output_pct / 100.0}] $out_dir $start]
    return [expr {$end - $start}]
}

# Output transition time between the lower and upper thresholds
proc measure::slew {times output direction vdd after {lower_pct 20} {upper_pct 80}} {
    set lower [expr {$vdd * $lower_pct / 100.0}]
    set upper [expr {$vdd * $upper_pct / 100.0}]
    if {$direction eq "rise"} {
        set first [measure::cross $times $output $lower rise $after]
        set second [measure::cross $times $output $upper rise $first]
    } else {
        set first [measure::cross $times $output $upper fall $after]
        set second [measure::cross $times $output $lower fall $first]
    }
    return [expr {$second - $first}]
}

# Integral of a waveform over a window, by the trapezoid rule
proc measure::integrate {times values from to} {
    if {$to <= $from} {
        error "empty window from $from to $to"
    }
    set sum 0.0
    set previous_t {}
    set previous_v {}
    foreach t $times v $values {
        if {$previous_t ne ""} {
            set a [expr {max($previous_t, $from)}]
            set b [expr {min($t, $to)}]
            if {$b > $a} {
                # interpolate both ends of the part inside the window
                set slope [expr {($v - $previous_v) / ($t - $previous_t)}]
                set va [expr {$previous_v + $slope * ($a - $previous_t)}]
                set vb [expr {$previous_v + $slope * ($b - $previous_t)}]
                set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    # allow for the rounding of the simulator's last time point
    if {[lindex $times 0] > $from + 1e-15 || [lindex $times end] < $to - 1e-15} {
        error "window from $from to $to lies outside the waveform"
    }
    return $sum
}

# Mean of a waveform over a window
proc measure::mean {times values from to} {
    return [expr {[measure::integrate $times $values $from $to] / ($to - $from)}]
}

# Value at a time, by linear interpolation
proc measure::at {times values when} {
    set previous_t {}
    set previous_v {}
    foreach t $times v $values {
        if {$t >= $when} {
            if {$previous_t eq ""} {return $v}
            return [expr {$previous_v + ($v - $previous_v) * ($when - $previous_t) / ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_v $v
    }
    error "time $when lies after the waveform's end"
}

# Largest of a list of numbers, failing on an empty or garbled list
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "no values to pick the worst of"
    }
    set worst {}
    foreach value $values {
        if {![measure::finite $value]} {
            error "garbled value to compare: $value"
        }
        if {$worst eq "" || $value > $worst} {set worst $value}
    }
    return $worst
}
