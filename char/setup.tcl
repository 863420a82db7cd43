# Characterisation set-up: grids, corners and arc lists
source [file join [file dirname [info script]] .. scripts views.tcl]

namespace eval char {
    # Clock-arc grid (5 by 5) and input-arc grid (3 by 3): slews in ns, loads in pF
    variable clock_slews {0.02 0.05 0.1 0.2 0.4}
    variable clock_loads {0.001 0.003 0.008 0.02 0.05}
    variable input_slews {0.02 0.1 0.4}
    variable input_loads {0.001 0.008 0.05}

    # Phase length and the ramp of edges that only set the cell up (50 ps, 20 to 80%)
    variable phase 2e-9
    variable prep_slew 50e-12

    # Thresholds in percent of VDD
    variable delay_pct 50
    variable slew_lower_pct 20
    variable slew_upper_pct 80
}

# Corners of a signoff limits file: dict name -> {process vdd temp}
proc char::corners {path} {
    set lines [split [views::slurp $path {limits file}] \n]

    # collect key = value lines under each [[corner]] header
    set blocks {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$inside} {lappend blocks $current}
            set inside [expr {$line eq {[[corner]]}}]
            set current [dict create]
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
            dict set current $key [string trim $value]
        }
    }
    if {$inside} {lappend blocks $current}

    set corners [dict create]
    foreach fields $blocks {
        foreach key {name process vdd temp} {
            if {![dict exists $fields $key]} {
                error "$path: a corner has no $key"
            }
        }
        dict set corners [dict get $fields name] [dict create \
            process [dict get $fields process] vdd [dict get $fields vdd] temp [dict get $fields temp]]
    }
    if {[dict size $corners] == 0} {
        error "$path: no \[\[corner\]\]"
    }
    return $corners
}

# Read a cell's arc list, a Tcl script of the commands below run in a safe interpreter
proc char::read_arcs {path} {
    set script [views::slurp $path {arc list}]

    set spec [dict create clock {} precharge {} functions {} clock_arcs {} input_arcs {} \
        capacitance {} leakage {} inputs {} outputs {}]
    set sandbox [interp create -safe]
    foreach command {clock inputs outputs function clockarc inputarc capacitance leakage} {
        $sandbox alias $command char::arc_command $command
    }
    variable reading $spec
    if {[catch {$sandbox eval $script} message]} {
        interp delete $sandbox
        error "$path: $message"
    }
    interp delete $sandbox
    set spec $char::reading

    # check what every characterisation needs
    foreach key {clock inputs outputs} {
        if {[dict get $spec $key] eq ""} {error "$path: no $key"}
    }
    if {[dict size [dict get $spec clock_arcs]] == 0} {
        error "$path: no clockarc"
    }
    if {[llength [dict get $spec leakage]] != 3} {
        error "$path: leakage needs exactly three states"
    }
    return $spec
}

# Commands of an arc list; each checks its own arguments
proc char::arc_command {command args} {
    variable reading
    switch -- $command {
        clock {
            if {[llength $args] != 2 || [lindex $args 1] ni {0 1}} {
                error "usage: clock PIN PRECHARGE_LEVEL"
            }
            dict set reading clock [lindex $args 0]
            dict set reading precharge [lindex $args 1]
        }
        inputs - outputs {
            dict set reading $command $args
        }
        function {
            if {[llength $args] != 2} {error "usage: function OUTPUT EXPRESSION"}
            dict set reading functions [lindex $args 0] [lindex $args 1]
        }
        clockarc {
            if {[llength $args] < 2} {error "usage: clockarc OUTPUT STATE ..."}
            set output [lindex $args 0]
            foreach state [lrange $args 1 end] {char::check_state $state}
            dict set reading clock_arcs $output [lrange $args 1 end]
        }
        inputarc {
            if {[llength $args] < 3} {error "usage: inputarc INPUT OUTPUT STATE ..."}
            lassign $args input output
            foreach state [lrange $args 2 end] {char::check_state $state}
            dict set reading input_arcs "$input $output" [lrange $args 2 end]
        }
        capacitance {
            if {[llength $args] != 2} {error "usage: capacitance PIN STATE"}
            char::check_state [lindex $args 1]
            dict set reading capacitance [lindex $args 0] [lindex $args 1]
        }
        leakage {
            if {[llength $args] != 1} {error "usage: leakage STATE"}
            char::check_state [lindex $args 0]
            dict lappend reading leakage [lindex $args 0]
        }
    }
    return
}

# A state is a list of pin and level pairs, levels 0 or 1
proc char::check_state {state} {
    if {[llength $state] % 2 != 0} {
        error "state '$state' is not pin and level pairs"
    }
    foreach {pin level} $state {
        if {$level ni {0 1}} {error "state '$state' gives $pin the level $level"}
    }
}
