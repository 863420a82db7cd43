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

    # Energy window after each edge, in phases
    variable energy_window 0.95

    # Charge into an input pin is taken over its edge and this long after it
    variable pin_span 100e-12

    # Input current above this is overlap current rather than leakage (A)
    variable overlap_floor 1e-6

    # Scanned precharge states resolve at most this many pairs, or every pair
    variable scan_resolved 2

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
        capacitance {} leakage {} overlap {} pairs {} inputs {} outputs {}]
    set sandbox [interp create -safe]
    foreach command {clock inputs outputs function clockarc inputarc capacitance leakage overlap pair sides previous arrival constraint_point conditional max_load steady_cycle} {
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

    # operating points and pin toggles run with the clock held, so their states name it
    set clock [dict get $spec clock]
    set states [concat [dict get $spec leakage] [dict get $spec overlap] [dict values [dict get $spec capacitance]]]
    foreach state $states {
        if {![dict exists $state $clock]} {
            error "$path: state '$state' does not give the clock $clock a level"
        }
    }
    foreach state [dict get $spec overlap] {
        if {[dict get $state $clock] != [dict get $spec precharge]} {
            error "$path: overlap state '$state' does not precharge"
        }

        # a misspelt pin would leave the state standing for more states than meant
        foreach pin [dict keys $state] {
            if {$pin ne $clock && $pin ni [dict get $spec inputs]} {
                error "$path: overlap state '$state' names $pin, which is no input"
            }
        }
    }
    foreach pair [dict get $spec pairs] {
        foreach pin $pair {
            if {$pin ni [dict get $spec inputs]} {error "$path: pair pin $pin is no input"}
        }
    }
    if {[dict exists $spec arrival]} {
        set high {}
        foreach state [concat {*}[dict values [dict get $spec clock_arcs]]] {
            dict for {pin level} $state {
                if {$level} {lappend high $pin}
            }
        }
        foreach rail [dict get $spec arrival] {
            if {$rail ni [dict get $spec inputs]} {error "$path: arrival rail $rail is no input"}
            if {$rail ni $high} {error "$path: arrival rail $rail is high in no clock-arc state"}
        }
    }
    if {[dict exists $spec steady_cycle] && [dict exists $spec arrival]} {
        error "$path: steady_cycle runs no late rise, so it takes no arrival rails"
    }
    if {[dict exists $spec conditional]} {
        dict for {output states} [dict get $spec clock_arcs] {
            if {[llength $states] != 1} {
                error "$path: a conditional cell's clockarc of $output names [llength $states] states, not one"
            }
        }
    }
    if {[dict exists $spec previous]} {
        foreach vector [dict get $spec previous] {
            if {[catch {char::check_vector [dict get $spec pairs] $vector} message]} {
                error "$path: $message"
            }
        }
    }
    if {[dict exists $spec sides]} {
        dict for {rail states} [dict get $spec sides] {
            if {[catch {char::check_sides [dict get $spec pairs] $rail $states} message]} {
                error "$path: $message"
            }
        }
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
        leakage - overlap {
            if {[llength $args] != 1} {error "usage: $command STATE"}
            char::check_state [lindex $args 0]
            dict lappend reading $command [lindex $args 0]
        }
        pair {
            if {[llength $args] != 2} {error "usage: pair HIGH_RAIL LOW_RAIL"}
            dict lappend reading pairs $args
        }
        arrival {
            if {[llength $args] < 1} {error "usage: arrival RAIL ..."}
            if {[dict exists $reading arrival]} {error "arrival given twice"}
            dict set reading arrival $args
        }
        conditional {
            if {[llength $args] != 0} {error "usage: conditional"}
            dict set reading conditional 1
        }
        steady_cycle {
            if {[llength $args] != 0} {error "usage: steady_cycle"}
            dict set reading steady_cycle 1
        }
        max_load {
            if {[llength $args] != 1} {error "usage: max_load PF"}
            if {[dict exists $reading clock_loads]} {error "max_load given twice"}
            set limit [lindex $args 0]
            set index -1
            if {[string is double -strict $limit]} {
                set index [lsearch -exact -real $char::clock_loads $limit]
            }
            if {$index < 1} {
                error "max_load: '$limit' is not a load of the clock-arc grid past its first ([join $char::clock_loads {, }] pF)"
            }
            dict set reading clock_loads [lrange $char::clock_loads 0 $index]
        }
        constraint_point {
            if {[llength $args] != 2} {error "usage: constraint_point CLOCK_SLEW RAIL_SLEW"}
            if {[dict exists $reading constraint_grid]} {error "constraint_point given twice"}
            foreach slew $args {
                if {![string is double -strict $slew] || $slew <= 0} {
                    error "constraint_point: slew '$slew' is no positive number of ns"
                }
            }
            dict set reading constraint_grid [dict create clock [lindex $args 0] data [lindex $args 1]]
        }
        previous {
            if {[llength $args] < 1} {error "usage: previous VECTOR ..."}
            if {[dict exists $reading previous]} {error "previous given twice"}
            foreach state $args {char::check_state $state}
            dict set reading previous $args
        }
        sides {
            if {[llength $args] < 2} {error "usage: sides RAIL STATE ..."}
            set rail [lindex $args 0]
            if {[dict exists $reading sides $rail]} {error "sides of $rail given twice"}
            foreach state [lrange $args 1 end] {char::check_state $state}
            dict set reading sides $rail [lrange $args 1 end]
        }
    }
    return
}

# Clock-arc loads of a cell: the grid, or its part up to the cell's max_load
proc char::clock_loads {spec} {
    if {[dict exists $spec clock_loads]} {
        return [dict get $spec clock_loads]
    }
    return $char::clock_loads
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

# Side states of a rail's setup and hold: each resolves every other pair and names no other pin
proc char::check_sides {pairs rail states} {
    set own {}
    foreach pair $pairs {
        if {$rail in $pair} {set own $pair}
    }
    if {$own eq ""} {
        error "sides of $rail: $rail is no rail of a pair"
    }
    set others [lsearch -all -inline -not -exact $pairs $own]
    foreach state $states {
        char::check_resolved $others $state "sides of $rail: state" "another pair"
    }
}

# A previous vector resolves every pair and names no other pin
proc char::check_vector {pairs vector} {
    char::check_resolved $pairs $vector "previous vector" "a pair"
}

# A state that names both rails of each given pair, one of them high, and no other pin
proc char::check_resolved {pairs state what whose} {
    set rails {}
    foreach pair $pairs {
        lassign $pair high low
        lappend rails $high $low
        foreach pin $pair {
            if {![dict exists $state $pin]} {
                error "$what '$state' does not name $pin"
            }
        }
        if {[list [dict get $state $high] [dict get $state $low]] ni {{1 0} {0 1}}} {
            error "$what '$state' leaves the pair $high $low unresolved"
        }
    }
    foreach pin [dict keys $state] {
        if {$pin ni $rails} {
            error "$what '$state' names $pin, which is no rail of $whose"
        }
    }
}

# Precharge states with every pair empty, high or low, sampled: every state with one
# to scan_resolved pairs resolved, and every state with all of them resolved
proc char::pair_states {spec} {
    set pairs [dict get $spec pairs]
    set most $char::scan_resolved
    if {![string is integer -strict $most] || $most < 0} {
        error "garbled scan_resolved '$most': a count of pairs"
    }
    set states [list [list [list [dict get $spec clock] [dict get $spec precharge]] 0]]
    set count 0
    foreach pair $pairs {
        incr count
        lassign $pair high low
        set grown {}
        foreach entry $states {
            lassign $entry state resolved
            foreach levels {{0 0} {1 0} {0 1}} {
                set now [expr {$levels eq {0 0} ? $resolved : $resolved + 1}]

                # drop a branch early once it can end neither in the sample nor fully resolved
                if {$now > $most && $now < $count} continue
                lappend grown [list [concat $state [list $high [lindex $levels 0] $low [lindex $levels 1]]] $now]
            }
        }
        set states $grown
    }
    return [lmap entry $states {
        expr {[lindex $entry 1] > 0 ? [lindex $entry 0] : [continue]}
    }]
}

# Whether a list of states holds one equal to the given state
proc char::holds_state {states state} {
    foreach other $states {
        if {[char::same_state $state $other]} {return 1}
    }
    return 0
}

# Whether two states set the same pins to the same levels
proc char::same_state {a b} {
    if {[dict size $a] != [dict size $b]} {return 0}
    dict for {pin level} $a {
        if {![dict exists $b $pin] || [dict get $b $pin] != $level} {return 0}
    }
    return 1
}

# Whether a state holds another: every pin of the other at the same level, where a pin
# that the state does not name is driven low
proc char::state_holds {state part} {
    dict for {pin level} $part {
        set have [expr {[dict exists $state $pin] ? [dict get $state $pin] : 0}]
        if {$have != $level} {return 0}
    }
    return 1
}

# The first of the listed states that a state holds, or empty
proc char::first_held {state listed} {
    foreach part $listed {
        if {[char::state_holds $state $part]} {return $part}
    }
    return ""
}
