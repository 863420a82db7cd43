# Energy bench against second methods
# usage: tclsh bench/energy_check.tcl LOG CORNER FOLDER [PENDING]
set root [file normalize [file dirname [info script]]/..]
source $root/bench/energy.tcl
source $root/char/second.tcl
source $root/scripts/listed.tcl

namespace eval check {
    # each comparison passes within this factor either way
    variable bound 1.2

    # failures that stand in the pending list, counted by check::report
    variable listed 0

    # cells with the short name of their figures, and where their legal expression lives
    variable cells {
        sdl_and2_1 {and2 signoff/sdl.toml}
        sdl_xor2_1 {xor2 signoff/sdl.toml}
        sdl_cmpg_1 {cmpg signoff/sdl.toml}
        sdl_mcc4_1 {mcc4 signoff/sdl_mcc4_1.toml}
    }
}

# Figures of a bench log: dict name -> value, from its name = number lines
proc check::figures {path} {
    return [measure::log_figures $path]
}

proc check::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "the bench log has no $name"
    }
    return [dict get $figures $name]
}

# Capacitance of a pin of a cell in a Liberty file, in pF
proc check::pin_capacitance {path cell pin} {
    set library [second::parse_liberty [views::slurp $path Liberty]]
    set value [second::attribute [second::child [second::child $library cell $cell] pin $pin] capacitance]
    if {![measure::finite $value] || $value <= 0} {
        error "$path: $cell $pin has a garbled capacitance '$value'"
    }
    return $value
}

# Time in s that each resolved state stands before CLKB falls, summed over the vectors:
# dict state -> span, a state giving every input a level and leaving the clock out
proc check::state_spans {spec vectors arrivals} {
    set order [lsort -real -stride 2 -index 1 $arrivals]
    set count [expr {[llength $order] / 2}]
    set spans [dict create]
    foreach state $vectors {
        set resolved [dict create]
        foreach pin [dict get $spec inputs] {dict set resolved $pin 0}
        for {set index 0} {$index < $count} {incr index} {
            set name [lindex $order [expr {2 * $index}]]
            set at [lindex $order [expr {2 * $index + 1}]]
            foreach pair [dict get $spec pairs] {
                if {[energy::pair_name $pair] ne $name} continue
                foreach pin $pair {dict set resolved $pin [dict get $state $pin]}
            }
            set next [expr {$index + 1 < $count ? min(0.0, [lindex $order [expr {2 * $index + 3}]]) : 0.0}]
            if {$at >= 0 || $next <= $at} continue
            set before [expr {[dict exists $spans $resolved] ? [dict get $spans $resolved] : 0.0}]
            dict set spans $resolved [expr {$before + $next - $at}]
        }
    }
    return $spans
}

# Overlap energy per cycle in fJ from DC currents: while a state stands, every listed
# overlap state that it holds passes its DC current times VDD
proc check::overlap_from_dc {spec vectors arrivals table vdd} {
    set listed [dict get $table overlap]
    if {[dict size $listed] == 0} {
        error "the overlap table holds no state"
    }
    set total 0.0
    dict for {state span} [check::state_spans $spec $vectors $arrivals] {
        dict set state [dict get $spec clock] [dict get $spec precharge]
        dict for {listed_state values} $listed {
            if {[char::state_holds $state $listed_state]} {
                set total [expr {$total + [lindex $values 0] * $vdd * $span}]
            }
        }
    }
    return [expr {$total * 1e15 / [llength $vectors]}]
}

# Overlap energy per cycle in fJ from operating points of the cell's own resolved states:
# while a state stands, the current that the high inputs drive in times VDD
proc check::overlap_from_op {spec vectors arrivals corner netlist cell folder} {
    set clock [dict get $spec clock]
    set vdd [dict get $corner vdd]
    set spans [check::state_spans $spec $vectors $arrivals]

    # one operating point a state, the clock precharging
    set ports [char::netlist_ports $netlist $cell]
    set lines [second::head "$cell overlap current of every resolved state" $corner $netlist $cell $ports]
    lappend lines "v_$clock $clock 0 [expr {[dict get $spec precharge] * $vdd}]"
    foreach pin [dict get $spec inputs] {
        lappend lines ".param l_$pin=0" "v_$pin $pin 0 {l_$pin*$vdd}"
    }
    lappend lines ".control"
    set index 0
    dict for {state span} $spans {
        dict for {pin level} $state {lappend lines "alterparam l_$pin=$level"}
        lappend lines "reset" "op"
        set high [lmap {pin level} $state {expr {$level ? "i(v_$pin)" : [continue]}}]
        lappend lines "let drive = -([join [concat 0 $high] +])" "echo \"op $index \$&drive\""
        incr index
    }
    lappend lines "quit" ".endc" ".end"
    set log [spice::run $folder [join $lines \n]\n]

    set total 0.0
    set index 0
    dict for {state span} $spans {
        if {![regexp -line "^op $index (\\S+)\\s*\$" $log -> current] || ![measure::finite $current]} {
            error "operating point $index has no current in $folder/run.log"
        }
        set total [expr {$total + $current * $vdd * $span}]
        incr index
    }
    return [expr {$total * 1e15 / [llength $vectors]}]
}

# Every comparison at a corner: a list of {name bench second} rows
proc check::compare {root figures corner folder} {
    variable cells
    set limits [dict get [char::corners $root/signoff/sdl.limits.toml] $corner]
    set vdd [dict get $limits vdd]
    set liberty $root/lib/sdl_$corner.lib

    # read every clock figure first, so a short log fails before any other input is read
    dict for {cell entry} $cells {
        check::figure $figures [lindex $entry 0]_clock_fj
    }

    set rows {}
    dict for {cell entry} $cells {
        lassign $entry short config
        set spec [char::read_arcs $root/cells/$cell/$cell.arcs]

        # clock part against the clock pin's Liberty capacitance times VDD squared
        set capacitance [check::pin_capacitance $liberty $cell [dict get $spec clock]]
        lappend rows [list "$cell clock part (fJ)" [check::figure $figures ${short}_clock_fj] \
            [expr {$capacitance * 1e-12 * $vdd * $vdd * 1e15}] plan:energy:$cell/clock/$corner]

        # overlap part against DC currents: the characteriser's table holds one path at a time,
        # which fits the two-pair cells, while the carry chain's paths share equalisers and
        # so run as operating points of their own
        if {[llength [dict get $spec overlap]] == 0} continue
        set vectors [energy::vectors $spec [energy::read_legal $root/$config $cell]]
        set arrivals [energy::arrivals [dict get $spec pairs] [dict get $energy::arrivals $cell]]
        if {$cell eq "sdl_mcc4_1"} {
            set second [check::overlap_from_op $spec $vectors $arrivals $limits \
                [file normalize $root/build/extracted/$cell.spice] $cell $folder/$cell]
        } else {
            set table [char::read_overlap $root/build/char/$cell/$corner/overlap.tcl]
            if {[dict get $table corner] ne $corner || abs([dict get $table vdd] - $vdd) > 1e-9} {
                error "the overlap table of $cell is not of $corner"
            }
            set second [check::overlap_from_dc $spec $vectors $arrivals $table $vdd]
        }
        lappend rows [list "$cell overlap part (fJ)" [check::figure $figures ${short}_overlap_fj] $second \
            plan:energy:$cell/overlap/$corner]
    }
    return $rows
}

# Print the rows and return how many fail; a failure whose key stands in the pending list
# is printed as listed and not counted
proc check::report {rows {pending ""}} {
    variable bound
    set failed 0
    foreach row $rows {
        lassign $row name bench second key
        lassign [second::judge $bench $second $bound] ratio verdict
        set reason [expr {$pending eq "" ? "" : [listed::reason $pending $key]}]
        if {$verdict ne "pass" && $reason ne ""} {
            set verdict listed
            incr check::listed
        } elseif {$reason ne ""} {
            puts "energy check: $key passes and must leave $pending"
        }
        puts [format "energy check: %-6s %-32s bench %-9.4g second %-9.4g ratio %.3f (within %.2f)" $verdict $name $bench $second $ratio $bound]
        if {$verdict eq "fail"} {incr failed}
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {3 4}} {
        puts stderr "usage: tclsh bench/energy_check.tcl LOG CORNER FOLDER \[PENDING\]"
        exit 2
    }
    lassign $argv log corner folder pending
    if {[catch {check::report [check::compare $root [check::figures $log] $corner [file normalize $folder]] $pending} failed]} {
        puts stderr "energy check: $failed"
        exit 1
    }
    if {$failed} {
        puts "energy check: $failed comparisons fail at $corner"
        exit 1
    }
    if {$check::listed} {
        puts "energy check: $check::listed listed in $pending, and every other comparison passes at $corner"
    } else {
        puts "energy check: every comparison passes at $corner"
    }
}
