# Setup and hold bench of one SDL cell
# usage: tclsh bench/constraints.tcl CELL, run by signoff at each corner
set root [file normalize [file dirname [info script]]/..]
source $root/char/constraints.tcl

namespace eval bench {
    # Share of a constraint by which the short runs move the rail towards failure
    variable short 0.3
}

# Groups NAME (ARG) { BODY } at the top level of a Liberty text: a list of ARG BODY pairs
proc bench::groups {text name} {
    set found {}
    set depth 0
    set length [string length $text]
    set start 0
    while {[regexp -indices -start $start {[{}]} $text brace]} {
        set at [lindex $brace 0]
        if {[string index $text $at] eq "\{"} {
            if {$depth == 0} {
                set head [string range $text $start [expr {$at - 1}]]
                if {[regexp "(?:^|\[;\\s\])$name\\s*\\((\[^()\]*)\\)\\s*$" $head -> argument]} {
                    set open $at
                    set current [string trim [string trim $argument] \"]
                } else {
                    set current ""
                    set open -1
                }
            }
            incr depth
        } else {
            incr depth -1
            if {$depth < 0} {
                error "unbalanced braces in Liberty"
            }
            if {$depth == 0 && $open >= 0} {
                lappend found $current [string range $text [expr {$open + 1}] [expr {$at - 1}]]
                set open -1
            }
        }
        set start [expr {$at + 1}]
    }
    if {$depth != 0} {
        error "unbalanced braces in Liberty"
    }
    return $found
}

# Numbers of a quoted Liberty list such as "0.05, 0.2"
proc bench::numbers {text what} {
    set values [regexp -all -inline {[^\s,"\\]+} $text]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "garbled $what: $value"
        }
    }
    if {[llength $values] == 0} {
        error "empty $what"
    }
    return $values
}

# Setup and hold of every pin of a cell from Liberty: a list of dicts with kind, pin, value
# in seconds at the first point of the table, and that point's input and clock slews in ns
proc bench::read_liberty {path cell clock} {
    set text [views::slurp $path Liberty]
    set text [regsub -all {/\*.*?\*/} $text {}]
    set library [bench::groups $text library]
    if {[llength $library] != 2} {
        error "$path holds no single library group"
    }
    set body {}
    foreach {name cell_body} [bench::groups [lindex $library 1] cell] {
        if {$name eq $cell} {set body $cell_body}
    }
    if {$body eq ""} {
        error "$path has no cell $cell"
    }
    set found {}
    foreach {pin pin_body} [bench::groups $body pin] {
        foreach {unused timing} [bench::groups $pin_body timing] {
            if {![regexp {timing_type\s*:\s*(\w+)\s*;} $timing -> type]} {
                error "$cell $pin: a timing group has no timing_type"
            }
            if {![bench::constraint_type $type]} continue
            set kind [lindex [split $type _] 0]
            if {![regexp {related_pin\s*:\s*"?(\w+)"?\s*;} $timing -> related] || $related ne $clock} {
                error "$cell $pin: $type is not related to $clock"
            }
            set table [expr {$kind eq "setup" ? "rise_constraint" : "fall_constraint"}]
            set tables [bench::groups $timing $table]
            if {[llength $tables] != 2} {
                error "$cell $pin: $type has no single $table"
            }
            set table_body [lindex $tables 1]
            foreach key {index_1 index_2 values} {
                if {![regexp "$key\\s*\\((\[^()\]*)\\)" $table_body -> $key]} {
                    error "$cell $pin: $type has no $key"
                }
            }
            set data_slews [bench::numbers $index_1 "$cell $pin $type index_1"]
            set clock_slews [bench::numbers $index_2 "$cell $pin $type index_2"]
            set entries [bench::numbers $values "$cell $pin $type values"]
            if {[llength $entries] != [llength $data_slews] * [llength $clock_slews]} {
                error "$cell $pin: $type holds [llength $entries] values for a [llength $data_slews] by [llength $clock_slews] table"
            }
            lappend found [dict create kind $kind pin $pin value [expr {[lindex $entries 0] * 1e-9}] \
                data_slew [lindex $data_slews 0] clock_slew [lindex $clock_slews 0]]
        }
    }
    return $found
}

# Only timing groups of a constraint type are read
proc bench::constraint_type {type} {
    return [expr {$type in {setup_falling hold_rising setup_rising hold_falling}}]
}

# Whether a run of the same rail, kind, state and history is already planned
proc bench::seen {runs search} {
    foreach run $runs {
        if {[dict get $run kind] eq [dict get $search kind] && [dict get $run pin] eq [dict get $search pin]
                && [dict get $run state] eq [dict get $search state] && [dict get $run case] eq "at"
                && [dict get $run history name] eq [dict get $search history name]} {
            return 1
        }
    }
    return 0
}

# Offset of the rail from CLKB's 50% point at a constraint, and moved by the short share
proc bench::offset {kind value share} {
    if {$kind eq "setup"} {
        return [expr {-$value + $share * abs($value)}]
    }
    return [expr {$value - $share * abs($value)}]
}

# Whether a constraint is the end of the characteriser's window rather than a knee
proc bench::at_window {kind value} {
    set far [lindex [dict get $constraints::windows $kind] 1]
    return [expr {abs($value - [constraints::value $kind $far]) < 0.05e-12}]
}

# Runs at each constraint in each side state and each history
proc bench::plan {spec constraints} {
    set runs {}
    set searches [constraints::searches $spec]
    set histories [constraints::histories $spec]
    foreach constraint $constraints {
        dict with constraint {}

        # the side states of this rail, with the table's first slews
        foreach search $searches {
            if {[dict get $search kind] ne $kind || [dict get $search pin] ne $pin} continue
            dict set search clock_slew $clock_slew
            dict set search data_slew $data_slew
            foreach history $histories {
                dict set search history $history
                if {[bench::seen $runs $search]} continue
                lappend runs [dict merge $search [dict create case at value $value offset [bench::offset $kind $value 0]]]
            }
        }
    }
    if {[llength $runs] == 0} {
        error "no setup or hold to run"
    }
    return $runs
}

# Short runs: each constraint at a knee, moved towards failure by the short share, in the
# side state and history whose peak at the constraint is highest, the one nearest its knee
proc bench::short_runs {runs peaks} {
    set worst [dict create]
    foreach run $runs peak $peaks {
        if {[dict get $run case] ne "at" || [bench::at_window [dict get $run kind] [dict get $run value]]} continue
        set name [dict get $run kind]_[dict get $run pin]
        if {![dict exists $worst $name] || $peak > [lindex [dict get $worst $name] 1]} {
            dict set worst $name [list $run $peak]
        }
    }
    set shorts {}
    dict for {name pair} $worst {
        set run [lindex $pair 0]
        lappend shorts [dict replace $run case short \
            offset [bench::offset [dict get $run kind] [dict get $run value] $bench::short]]
    }
    return $shorts
}

# The figures of the runs' peaks: dict name -> value. The runs settled at DC give
# at_limit_peak, the clocked and cold histories history_peak.
proc bench::figures {runs peaks} {
    set figures [dict create at_limit_peak 0.0 history_peak 0.0 window_bound 0]
    set short_worst [dict create]
    set window [dict create]
    set histories 0
    foreach run $runs peak $peaks {
        set name [dict get $run kind]_[dict get $run pin]_[dict get $run case]
        if {![dict exists $figures $name] || $peak > [dict get $figures $name]} {
            dict set figures $name $peak
        }
        if {[dict get $run case] eq "at"} {
            set figure [expr {[dict get $run history name] eq "dc" ? "at_limit_peak" : "history_peak"}]
            if {$figure eq "history_peak"} {incr histories}
            dict set figures $figure [expr {max([dict get $figures $figure], $peak)}]
            if {[bench::at_window [dict get $run kind] [dict get $run value]]} {
                dict set window [dict get $run kind]_[dict get $run pin] 1
            }
        } else {
            dict set short_worst $name [dict get $figures $name]
        }
    }
    if {[dict size $short_worst] == 0} {
        error "no constraint lies at a knee, so no short run shows a failure"
    }
    if {$histories == 0} {
        error "no run after a clocked evaluation or a cold start"
    }
    dict set figures short_least_peak [tcl::mathfunc::min {*}[dict values $short_worst]]
    dict set figures window_bound [dict size $window]
    return $figures
}

# Run every case in one deck and return the peaks in order
proc bench::simulate {cell spec corner_vdd header netlist folder runs} {
    set ports [char::netlist_ports $netlist $cell]
    set lines [list "* $cell at its setup and hold, and short of them" ".include $header" ".include $netlist"]
    lappend lines {*}[constraints::circuit $cell $spec $corner_vdd $ports [lindex $runs 0]]
    lappend lines ".control"
    set index 0
    foreach run $runs {
        lassign [constraints::params $spec $corner_vdd $run] params stop from
        dict for {name value} $params {
            lappend lines "alterparam $name=$value"
        }
        lappend lines "alterparam toff=[dict get $run offset]"
        lappend lines {*}[constraints::run_lines $run $corner_vdd $stop $from]
        lappend lines "echo \"case $index \$&peak\""
        incr index
    }
    lappend lines "quit" ".endc" ".end"
    set log [spice::run $folder [join $lines \n]\n]

    set peaks {}
    for {set index 0} {$index < [llength $runs]} {incr index} {
        if {![regexp -line "^case $index (\\S+)\\s*$" $log -> peak] || ![measure::finite $peak]} {
            error "case $index has no peak in $folder/run.log"
        }
        lappend peaks $peak
    }
    return $peaks
}

proc bench::main {root cell} {
    global env
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "$name is not set; signoff runs this bench"
        }
    }
    set spec [char::read_arcs $root/cells/$cell/$cell.arcs]
    set liberty $root/lib/sdl_$env(SIGNOFF_CORNER).lib
    set found [bench::read_liberty $liberty $cell [dict get $spec clock]]

    # every rail of every pair needs both checks
    foreach pin [concat {*}[dict get $spec pairs]] {
        foreach kind {setup hold} {
            set count 0
            foreach constraint $found {
                if {[dict get $constraint kind] eq $kind && [dict get $constraint pin] eq $pin} {incr count}
            }
            if {$count != 1} {
                error "$liberty: $cell $pin has $count ${kind}s, not one"
            }
        }
    }
    puts "constraints bench: $cell at $env(SIGNOFF_CORNER), [llength $found] constraints from $liberty"
    set runs [bench::plan $spec $found]
    set peaks [bench::simulate $cell $spec $env(SIGNOFF_VDD) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_DIR)/sim $runs]

    # short of each knee, in its worst side state and history alone
    set shorts [bench::short_runs $runs $peaks]
    if {[llength $shorts] > 0} {
        lappend peaks {*}[bench::simulate $cell $spec $env(SIGNOFF_VDD) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_DIR)/short $shorts]
        lappend runs {*}$shorts
    }
    dict for {name value} [bench::figures $runs $peaks] {
        puts "$name = [format %.4g $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh bench/constraints.tcl CELL"
        exit 2
    }
    if {[catch {bench::main $root [lindex $argv 0]} message]} {
        puts stderr "constraints bench: $message"
        exit 1
    }
}
