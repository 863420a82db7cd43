# Characterise one cell at one corner with ngspice
# usage: tclsh char/characterise.tcl CELL CORNER
set root [file normalize [file dirname [info script]]/..]
source $root/char/setup.tcl
source $root/char/measure.tcl
source $root/scripts/spice.tcl

namespace eval char {}

# Ports of the cell's subcircuit in the extracted netlist, in order
proc char::netlist_ports {path cell} {
    set text [views::slurp $path {netlist (from signoff extract)}]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "garbled netlist: $path has no .subckt $cell"
    }
    if {![regexp -nocase -line {^\.ends} $text]} {
        error "garbled netlist: $path has no .ends"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Full 0-to-100% ramp of a 20-to-80% slew
proc char::ramp {slew} {
    variable slew_lower_pct
    variable slew_upper_pct
    return [expr {$slew * 100.0 / ($slew_upper_pct - $slew_lower_pct)}]
}

# Parameters of one run: clock edges, input levels and toggles, load
proc char::run_params {spec vdd state clock_times toggled load slew {moving {}}} {
    set clock [dict get $spec clock]
    set precharge [dict get $spec precharge]
    set q [char::ramp $char::prep_slew]
    set r [char::ramp [expr {$slew * 1e-9}]]
    lassign $clock_times c1 c2 c3 c4 level_p level_e
    set params [dict create r $r q $q q1 $q q2 $q \
        p [expr {$level_p * $vdd}] e [expr {$level_e * $vdd}] c1 $c1 c2 $c2 c3 $c3 c4 $c4]

    # the grid load on the outputs that move, 1 fF on the others, as signoff's decks do
    foreach pin [dict get $spec outputs] {
        dict set params load_$pin [expr {$pin in $moving ? $load * 1e-12 : 1e-15}]
    }
    foreach pin [dict get $spec inputs] {
        set level [expr {[dict exists $state $pin] ? [dict get $state $pin] : 0}]
        dict set params v0_$pin [expr {$level * $vdd}]
        dict set params v1_$pin [expr {$level * $vdd}]
        dict set params t1_$pin 1e-6
        dict set params t2_$pin 2e-6
        dict set params r1_$pin $q
    }
    if {$toggled ne ""} {
        lassign $toggled pin t1 t2 ramp
        dict set params v0_$pin 0
        dict set params v1_$pin $vdd
        dict set params t1_$pin $t1
        dict set params t2_$pin $t2
        dict set params r1_$pin $ramp
    }
    return $params
}

# Every transient of a cell: a list of dicts with kind, params, tstop and what to measure
proc char::plan_runs {spec vdd} {
    variable phase
    set q [char::ramp $char::prep_slew]
    set precharge [dict get $spec precharge]
    set evaluate [expr {1 - $precharge}]
    set runs {}

    # clock arcs: prepare one cycle, then a measured evaluate edge and a measured precharge edge
    set states {}
    dict for {output list} [dict get $spec clock_arcs] {
        foreach state $list {
            if {$state ni $states} {lappend states $state}
        }
    }
    foreach state $states {
        foreach slew $char::clock_slews {
            foreach load [char::clock_loads $spec] {
                set r [char::ramp [expr {$slew * 1e-9}]]
                set times [list [expr {$phase - $q / 2}] [expr {2 * $phase - $q / 2}] \
                    [expr {3 * $phase + $r / 2}] [expr {4 * $phase + $r / 2}] $precharge $evaluate]
                set moving [lmap {output list} [dict get $spec clock_arcs] {
                    expr {$state in $list ? $output : [continue]}
                }]
                lappend runs [dict create kind clock state $state slew $slew load $load \
                    params [char::run_params $spec $vdd $state $times {} $load $slew $moving] \
                    eval_edge [lindex $times 2] pre_edge [lindex $times 3] \
                    tstop [expr {[lindex $times 3] + 0.95 * $phase + $r}] r $r \
                    standing [dict create \
                        eval [dict create state [concat [list [dict get $spec clock] $evaluate] $state]] \
                        pre [dict create state [concat [list [dict get $spec clock] $precharge] $state]]]]

                # the evaluate edge twice more: straight from the DC state, and 2 ns after
                # the last input pair resolved in precharge, for every high rail or the rails
                # that the arc list names; the slowest history goes in the table
                if {[dict exists $spec steady_cycle]} continue
                set edge [expr {40e-12 + $r / 2}]
                set times [list $edge 1e-6 2e-6 3e-6 $precharge $evaluate]
                set params [char::run_params $spec $vdd $state $times {} $load $slew $moving]
                dict set params q1 $r
                lappend runs [dict create kind cold state $state slew $slew load $load params $params \
                    eval_edge $edge tstop [expr {$phase + $edge + 1.5 * $r}] r $r]
                foreach {pin level} $state {
                    if {$pin eq [dict get $spec clock] || !$level} continue
                    if {[dict exists $spec arrival] && $pin ni [dict get $spec arrival]} continue
                    set edge [expr {2 * $phase + $r / 2}]
                    set times [list $edge 1e-6 2e-6 3e-6 $precharge $evaluate]
                    set params [char::run_params $spec $vdd $state $times [list $pin [expr {$phase - $q / 2}] 5e-6 $q] $load $slew $moving]
                    dict set params q1 $r
                    lappend runs [dict create kind arrival state $state slew $slew load $load params $params \
                        input $pin eval_edge $edge tstop [expr {$phase + $edge + 1.5 * $r}] r $r]
                }
            }
        }
    }

    # input arcs: the clock evaluates, then the input rises, then precharge returns
    dict for {key list} [dict get $spec input_arcs] {
        lassign $key input output
        foreach state $list {
            foreach slew $char::input_slews {
                foreach load $char::input_loads {
                    set r [char::ramp [expr {$slew * 1e-9}]]
                    set t1 [expr {2 * $phase + $r / 2}]
                    set times [list [expr {$phase - $q / 2}] [expr {3.5 * $phase - $q / 2}] 1e-6 2e-6 $precharge $evaluate]
                    set new [concat [list [dict get $spec clock] $evaluate] [dict remove $state $input] [list $input 1]]
                    lappend runs [dict create kind input input $input output $output state $state \
                        slew $slew load $load \
                        params [char::run_params $spec $vdd $state $times [list $input $t1 [expr {3.75 * $phase}] $r] $load $slew [list $output]] \
                        edge $t1 tstop [expr {$t1 + $phase}] r $r standing [dict create new [dict create state $new]]]
                }
            }
        }
    }

    # input capacitance: the pin rises and falls with the clock held, after a DC sweep of it
    dict for {pin state} [dict get $spec capacitance] {
        set level [dict get $state [dict get $spec clock]]
        set times [list 1e-6 2e-6 3e-6 4e-6 $level $level]
        lappend runs [dict create kind capacitance pin $pin state $state \
            params [char::run_params $spec $vdd $state $times [list $pin $phase [expr {2 * $phase}] $q] 0.001 [expr {$char::prep_slew * 1e9}]] \
            rise $phase fall [expr {2 * $phase}] tstop [expr {3 * $phase}] r $q]
    }

    # operating points: the listed leakage and overlap states, then the sampled
    # precharge states of the pairs, so that an unlisted overlap state shows; a sampled
    # state that drives exactly the levels of a listed one is not run twice
    set scanned {}
    set listed [concat [dict get $spec leakage] [dict get $spec overlap]]
    foreach state [char::pair_states $spec] {
        set twice 0
        foreach other $listed {
            if {[char::state_holds $state $other] && [char::state_holds $other $state]} {
                set twice 1
                break
            }
        }
        if {!$twice} {lappend scanned $state}
    }

    # and the states that stand after each measured edge, for their VDD power and clock current
    set standing {}
    foreach run $runs {
        if {![dict exists $run standing]} continue
        dict for {edge settled} [dict get $run standing] {
            if {![char::holds_state $standing [dict get $settled state]]} {
                lappend standing [dict get $settled state]
            }
        }
    }
    foreach kind {leakage overlap scan standing} states [list [dict get $spec leakage] [dict get $spec overlap] $scanned $standing] {
        foreach state $states {
            set level [dict get $state [dict get $spec clock]]
            set times [list 1e-6 2e-6 3e-6 4e-6 $level $level]
            lappend runs [dict create kind $kind state $state \
                params [char::run_params $spec $vdd $state $times {} 0.001 [expr {$char::prep_slew * 1e9}]] r $q]
        }
    }
    return $runs
}

# Whether a run is a DC operating point rather than a transient
proc char::is_op {run} {
    return [expr {[dict get $run kind] in {leakage overlap scan standing}}]
}

# The deck: one netlist, one control block that runs every transient
proc char::deck {cell corner spec netlist ports runs} {
    global env
    set vdd [dict get $corner vdd]
    set clock [dict get $spec clock]
    set first [lindex $runs 0]
    set lines {}
    lappend lines "* $cell characterisation, [dict get $corner process] [dict get $corner vdd] V [dict get $corner temp] C"
    lappend lines ".lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_[dict get $corner process]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".include $netlist"
    set params [dict get $first params]
    foreach name [lsort [dict keys $params]] {
        lappend lines ".param $name=[dict get $params $name]"
    }
    lappend lines "xdut [join $ports] $cell"
    lappend lines "vvdd VDD 0 $vdd"
    lappend lines "vvss VSS 0 0"

    # clock: to evaluate at c1, back at c2, the measured edges at c3 and c4
    lappend lines "v_$clock $clock 0 PWL(0 {p} {c1} {p} {c1+q1} {e} {c2} {e} {c2+q2} {p} {c3} {p} {c3+r} {e} {c4} {e} {c4+r} {p} 10u {p})"
    foreach pin [dict get $spec inputs] {
        lappend lines "v_$pin $pin 0 PWL(0 {v0_$pin} {t1_$pin} {v0_$pin} {t1_$pin+r1_$pin} {v1_$pin} {t2_$pin} {v1_$pin} {t2_$pin+q} {v0_$pin} 10u {v0_$pin})"
    }
    foreach pin [dict get $spec outputs] {
        lappend lines "c_$pin $pin 0 {load_$pin}"
    }
    lappend lines ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09"
    lappend lines ".control"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"

    set vectors [list v($clock)]
    foreach pin [concat [dict get $spec inputs] [dict get $spec outputs]] {lappend vectors v($pin)}
    lappend vectors i(vvdd) i(v_$clock)
    foreach pin [dict get $spec inputs] {lappend vectors i(v_$pin)}

    set index 0
    foreach run $runs {
        dict for {name value} [dict get $run params] {
            lappend lines "alterparam $name=$value"
        }
        lappend lines "reset"
        if {[char::is_op $run]} {
            lappend lines "op"
            # power from every source, and the current that the pins held high drive in
            set terms [list "v(vdd)*i(vvdd)"]
            set drive {0}
            foreach pin [concat $clock [dict get $spec inputs]] {
                lappend terms "v($pin)*i(v_$pin)"
                if {[dict exists $run state $pin] && [dict get $run state $pin]} {
                    lappend drive "i(v_$pin)"
                }
            }
            lappend lines "let supply = -([join $terms +])"
            lappend lines "let drive = -([join $drive +])"
            lappend lines "let vddpower = -v(vdd)*i(vvdd)"
            lappend lines "let clockin = -i(v_$clock)"
            lappend lines "echo \"op $index \$&supply \$&drive \$&vddpower \$&clockin\""
        } else {
            if {[dict get $run kind] eq "capacitance"} {
                set pin [dict get $run pin]
                lappend lines "dc v_$pin 0 $vdd [expr {$vdd / 120.0}]"
                lappend lines "wrdata sweep$index.txt v($pin) i(v_$pin)"
                lappend lines "destroy all"
            }
            set tstep [expr {10e-12 + [dict get $run r] / 100.0}]
            lappend lines "tran $tstep [dict get $run tstop] 0 [expr {10 * $tstep}]"
            lappend lines "wrdata run$index.txt [join $vectors]"
        }
        lappend lines "destroy all"
        incr index
    }
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# Which way a wave moves after a time: away from the side of VDD/2 it is on
proc char::direction {times wave at vdd} {
    return [expr {[measure::at $times $wave $at] > $vdd / 2.0 ? "fall" : "rise"}]
}

# A figure of the state that stands after an edge, from its operating point
proc char::standing {run edge key} {
    if {![dict exists $run standing $edge $key]} {
        error "no standing $key after the $edge edge"
    }
    return [dict get $run standing $edge $key]
}

# Energy of one edge: charge from VDD over the window after the edge, less the VDD
# power that stands in the new state over the same time, less the charge that a rising
# output's load takes over the window times VDD. The load's charge is taken from the
# output's swing rather than C*VDD^2, because at the slow corner's slowest grid point the
# output is still rising when the window ends.
proc char::edge_energy {times supply vdd edge window standing load dir output} {
    set end [expr {$edge + $window}]
    set energy [expr {-$vdd * [measure::integrate $times $supply $edge $end] - $standing * $window}]
    if {$dir eq "rise"} {
        set swing [expr {[measure::at $times $output $end] - [measure::at $times $output $edge]}]
        set energy [expr {$energy - $load * $vdd * $swing}]
    }
    return $energy
}

# Charge into a pin over the window after an edge, less the current that stands in the new state
proc char::edge_charge {times current edge window standing} {
    return [expr {[measure::integrate $times $current [expr {$edge - 1e-12}] [expr {$edge + $window}]] - $standing * ($window + 1e-12)}]
}

# Current into a pin less its DC current at the same pin voltage, from a DC sweep of the pin
proc char::without_dc {volts currents sweep_volts sweep_currents} {
    set low [lindex $sweep_volts 0]
    set high [lindex $sweep_volts end]
    set net {}
    foreach v $volts i $currents {
        set v [expr {min(max($v, $low), $high)}]
        lappend net [expr {$i - [measure::at $sweep_volts $sweep_currents $v]}]
    }
    return $net
}

# Measure one run's waveforms into a result dict; window is the charge window after
# each edge (empty for the default of the run's kind), sweep the DC sweep of a toggled pin
proc char::analyse {spec vdd run waves {window ""} {sweep ""}} {
    variable phase
    set clock [string tolower [dict get $spec clock]]
    set precharge [dict get $spec precharge]
    set times [dict get $waves time]
    set supply [dict get $waves i(vvdd)]
    set result [dict create]
    if {$window eq "" && [dict get $run kind] in {clock input}} {
        set window [expr {$char::energy_window * $phase}]
    }
    switch -- [dict get $run kind] {
        clock {
            set eval_edge [dict get $run eval_edge]
            set pre_edge [dict get $run pre_edge]
            set eval_dir [expr {$precharge ? "fall" : "rise"}]
            set pre_dir [expr {$precharge ? "rise" : "fall"}]
            set clockwave [dict get $waves v($clock)]
            set load [expr {[dict get $run load] * 1e-12}]

            dict for {output states} [dict get $spec clock_arcs] {
                if {[dict get $run state] ni $states} continue
                set wave [dict get $waves v([string tolower $output])]
                foreach edge {eval pre} at [list $eval_edge $pre_edge] clock_dir [list $eval_dir $pre_dir] {
                    set dir [char::direction $times $wave $at $vdd]
                    dict set result $output ${edge}_dir $dir
                    dict set result $output ${edge}_delay [measure::delay $times $clockwave $clock_dir $wave $dir $vdd [expr {$at - 1e-12}]]
                    dict set result $output ${edge}_slew [measure::slew $times $wave $dir $vdd $at]
                    dict set result $output ${edge}_energy [char::edge_energy $times $supply $vdd $at $window \
                        [char::standing $run $edge vdd_power] $load $dir $wave]
                }
            }

            # charge into the clock pin over each measured edge, its standing current taken out
            set current [lmap i [dict get $waves i(v_$clock)] {expr {-$i}}]
            set q_eval [char::edge_charge $times $current $eval_edge $window [char::standing $run eval clock_current]]
            set q_pre [char::edge_charge $times $current $pre_edge $window [char::standing $run pre clock_current]]
            dict set result clock_cap [expr {(abs($q_eval) + abs($q_pre)) / 2.0 / $vdd}]
        }
        cold - arrival {
            set eval_edge [dict get $run eval_edge]
            set eval_dir [expr {$precharge ? "fall" : "rise"}]
            set clockwave [dict get $waves v($clock)]
            dict for {output states} [dict get $spec clock_arcs] {
                if {[dict get $run state] ni $states} continue
                set wave [dict get $waves v([string tolower $output])]
                set dir [char::direction $times $wave $eval_edge $vdd]
                dict set result $output eval_dir $dir
                dict set result $output eval_delay [measure::delay $times $clockwave $eval_dir $wave $dir $vdd [expr {$eval_edge - 1e-12}]]
                dict set result $output eval_slew [measure::slew $times $wave $dir $vdd $eval_edge]
            }
        }
        input {
            set input [string tolower [dict get $run input]]
            set output [dict get $run output]
            set edge [dict get $run edge]
            set wave [dict get $waves v([string tolower $output])]
            set inwave [dict get $waves v($input)]
            set out_dir [char::direction $times $wave $edge $vdd]
            dict set result direction $out_dir
            dict set result delay [measure::delay $times $inwave rise $wave $out_dir $vdd [expr {$edge - 1e-12}]]
            dict set result slew [measure::slew $times $wave $out_dir $vdd $edge]
            dict set result energy [char::edge_energy $times $supply $vdd $edge $window \
                [char::standing $run new vdd_power] [expr {[dict get $run load] * 1e-12}] $out_dir $wave]
        }
        capacitance {
            set pin [string tolower [dict get $run pin]]
            if {$sweep eq ""} {
                error "no DC sweep of $pin for its capacitance"
            }
            set rise [dict get $run rise]
            set fall [dict get $run fall]
            if {$window eq ""} {
                set window [expr {[dict get $run r] + $char::pin_span}]
            }

            # current into the pin, less the DC current it draws at the same voltage
            set into [lmap i [dict get $waves i(v_$pin)] {expr {-$i}}]
            set sweep_volts [dict get $sweep v($pin)]
            set sweep_into [lmap i [dict get $sweep i(v_$pin)] {expr {-$i}}]
            set net [char::without_dc [dict get $waves v($pin)] $into $sweep_volts $sweep_into]
            set q_rise [measure::integrate $times $net [expr {$rise - 1e-12}] [expr {$rise + $window}]]
            set q_fall [measure::integrate $times $net [expr {$fall - 1e-12}] [expr {$fall + $window}]]
            dict set result rise_cap [expr {abs($q_rise) / $vdd}]
            dict set result fall_cap [expr {abs($q_fall) / $vdd}]
            dict set result dc_current [lindex $sweep_into end]
        }
        default {
            error "no transient to measure for a run of kind [dict get $run kind]"
        }
    }
    return $result
}

# Characterise: write the deck, run ngspice in the cell's own folder, measure every run
proc char::characterise {root cell corner_name {netlist ""} {folder ""}} {
    set corners [char::corners $root/signoff/sdl.limits.toml]
    if {![dict exists $corners $corner_name]} {
        error "unknown corner: $corner_name"
    }
    set corner [dict get $corners $corner_name]
    set vdd [dict get $corner vdd]
    if {$netlist eq ""} {set netlist $root/build/extracted/$cell.spice}
    if {$folder eq ""} {set folder $root/build/char/$cell/$corner_name}
    set spec [char::read_arcs $root/cells/$cell/$cell.arcs]
    set ports [char::netlist_ports $netlist $cell]
    foreach pin [concat [dict get $spec clock] [dict get $spec inputs] [dict get $spec outputs] VDD VSS] {
        if {$pin ni $ports} {
            error "garbled netlist: $netlist has no port $pin of $cell"
        }
    }

    set runs [char::plan_runs $spec $vdd]
    puts "char: $cell $corner_name: [llength $runs] runs"
    set deck [char::deck $cell $corner $spec [file normalize $netlist] $ports $runs]
    if {[catch {spice::run $folder $deck} text]} {
        error "ngspice failed for $cell at $corner_name: [string range $text [string length {ngspice failed: }] end]"
    }

    if {[catch {char::measure_all $spec $vdd $runs $text $folder} results]} {
        error "$cell at $corner_name, $results"
    }

    set result [dict create cell $cell corner $corner_name vdd $vdd spec $spec runs $results]
    set out [open $folder/result.tcl w]
    puts $out $result
    close $out
    char::write_overlap $folder/overlap.tcl $result
    foreach line [char::overlap_lines $result] {
        puts "char: $cell $corner_name: $line"
    }
    puts "char: $cell $corner_name: done"
    return $result
}

# Measure every run of a deck from its log and waveform files, in the order of the runs
proc char::measure_all {spec vdd runs log folder} {
    # operating points first, so that every transient finds the figures that stand after its edges
    set measured_ops [dict create]
    set standing {}
    set failures {}
    set index 0
    foreach run $runs {
        if {[char::is_op $run]} {
            set measured [char::read_op $log $index]
            if {[catch {char::check_overlap $run $measured [dict get $spec overlap]} message]} {
                lappend failures "run $index ([dict get $run kind]): $message"
            }
            dict set measured_ops $index $measured
            if {[dict get $run kind] eq "standing"} {
                lappend standing [dict get $run state] $measured
            }
        }
        incr index
    }

    # report the first failing state, and how many fail
    if {[llength $failures] == 1} {
        error [lindex $failures 0]
    } elseif {[llength $failures] > 1} {
        error "[lindex $failures 0] ([llength $failures] operating points fail the overlap check)"
    }

    set results {}
    set index 0
    foreach run $runs {
        if {[char::is_op $run]} {
            lappend results [dict merge [dict remove $run params] [dict create measured [dict get $measured_ops $index]]]
            incr index
            continue
        }
        if {[dict exists $run standing]} {
            dict set run standing [char::attach_standing [dict get $run standing] $standing]
        }
        if {[catch {
            set waves [measure::read_wrdata $folder/run$index.txt]
            set sweep {}
            if {[dict get $run kind] eq "capacitance"} {
                set sweep [measure::read_wrdata $folder/sweep$index.txt v-sweep]
            }
            char::analyse $spec $vdd $run $waves {} $sweep
        } measured]} {
            error "run $index ([dict get $run kind]): $measured"
        }
        lappend results [dict merge [dict remove $run params] [dict create measured $measured]]
        incr index
    }

    return $results
}

# Give each edge's standing state the VDD power and clock current of its operating point
proc char::attach_standing {edges standing} {
    dict for {edge settled} $edges {
        set found 0
        foreach {state measured} $standing {
            if {[char::same_state $state [dict get $settled state]]} {
                dict set edges $edge vdd_power [dict get $measured vdd_power]
                dict set edges $edge clock_current [dict get $measured clock_current]
                set found 1
                break
            }
        }
        if {!$found} {
            error "no operating point of the state '[dict get $settled state]' after the $edge edge"
        }
    }
    return $edges
}

# Power from every source, input drive, VDD power and clock current of operating point index in the ngspice log
proc char::read_op {log index} {
    if {![regexp -line "^op $index (\\S+) (\\S+) (\\S+) (\\S+)\\s*$" $log -> power drive vdd_power clock_current]} {
        error "run $index: no operating point in the ngspice log"
    }
    foreach value [list $power $drive $vdd_power $clock_current] {
        if {![measure::finite $value]} {
            error "run $index: garbled operating point '$value' in the ngspice log"
        }
    }
    return [dict create power $power current $drive vdd_power $vdd_power clock_current $clock_current]
}

# A listed overlap state must draw input current above the floor, and so must a scanned
# state that holds one; a leakage state and a scanned state that holds none must not
proc char::check_overlap {run measured overlaps} {
    set kind [dict get $run kind]
    if {$kind eq "standing"} return
    set current [dict get $measured current]
    if {![measure::finite $current]} {
        error "garbled input current '$current'"
    }
    set draws [expr {abs($current) >= $char::overlap_floor}]
    set state [dict get $run state]
    set amperes [format %.3g $current]
    switch -- $kind {
        overlap {
            if {!$draws} {
                error "overlap state '$state' draws only $amperes A from its inputs"
            }
        }
        leakage {
            if {$draws} {
                error "state '$state' draws $amperes A from its inputs; list it as overlap"
            }
        }
        scan {
            set held [char::first_held $state $overlaps]
            if {$draws && $held eq ""} {
                error "state '$state' draws $amperes A from its inputs and holds no overlap state; list it as overlap"
            }
            if {!$draws && $held ne ""} {
                error "state '$state' holds the overlap state '$held' but draws only $amperes A from its inputs"
            }
        }
        default {
            error "no overlap check for a run of kind $kind"
        }
    }
}

# Overlap states and pins that draw DC current, one line each for the log
proc char::overlap_lines {result} {
    set lines {}
    foreach run [dict get $result runs] {
        switch -- [dict get $run kind] {
            overlap {
                lappend lines [format "overlap %.4g uA, %.4g fJ/ps with %s" \
                    [expr {[dict get $run measured current] * 1e6}] [expr {[dict get $run measured power] * 1e3}] [dict get $run state]]
            }
            capacitance {
                set current [dict get $run measured dc_current]
                if {abs($current) >= $char::overlap_floor} {
                    lappend lines [format "pin %s draws %.4g uA DC with %s" \
                        [dict get $run pin] [expr {$current * 1e6}] [dict get $run state]]
                }
            }
        }
    }
    return $lines
}

# The table of overlap states and DC pins that the datasheets read
proc char::write_overlap {path result} {
    set text "# Generated by char/characterise.tcl from its ngspice operating points and DC sweeps; do not edit\n"
    append text "cell [dict get $result cell]\n"
    append text "corner [dict get $result corner]\n"
    append text "vdd [dict get $result vdd]\n"
    foreach run [dict get $result runs] {
        switch -- [dict get $run kind] {
            overlap {
                append text [format "overlap {%s} %.6g %.6g\n" [dict get $run state] \
                    [dict get $run measured current] [expr {[dict get $run measured power] * 1e3}]]
            }
            capacitance {
                set current [dict get $run measured dc_current]
                if {abs($current) >= $char::overlap_floor} {
                    append text [format "dcpin %s {%s} %.6g\n" [dict get $run pin] [dict get $run state] $current]
                }
            }
        }
    }
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# Read an overlap table back: dict cell, corner, vdd, overlap (state -> {current energy}), dcpin (pin -> {state current})
proc char::read_overlap {path} {
    set script [views::slurp $path {overlap table}]
    set sandbox [interp create -safe]
    variable table [dict create overlap {} dcpin {}]
    foreach command {cell corner vdd overlap dcpin} {
        $sandbox alias $command char::overlap_command $command
    }
    set status [catch {$sandbox eval $script} message]
    interp delete $sandbox
    if {$status} {
        error "garbled overlap table $path: $message"
    }
    foreach key {cell corner vdd} {
        if {![dict exists $char::table $key]} {error "garbled overlap table $path: no $key"}
    }
    return $char::table
}

# Commands of an overlap table; each checks its own numbers
proc char::overlap_command {command args} {
    variable table
    switch -- $command {
        cell - corner - vdd {
            if {[llength $args] != 1} {error "usage: $command VALUE"}
            dict set table $command [lindex $args 0]
        }
        overlap {
            if {[llength $args] != 3} {error "usage: overlap STATE CURRENT ENERGY_PER_PS"}
            lassign $args state current energy
            char::check_state $state
            foreach value [list $current $energy] {
                if {![measure::finite $value]} {error "garbled number '$value' for '$state'"}
            }
            dict set table overlap $state [list $current $energy]
        }
        dcpin {
            if {[llength $args] != 3} {error "usage: dcpin PIN STATE CURRENT"}
            lassign $args pin state current
            char::check_state $state
            if {![measure::finite $current]} {error "garbled number '$current' for $pin"}
            dict set table dcpin $pin [list $state $current]
        }
    }
    return
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/characterise.tcl CELL CORNER"
        exit 2
    }
    set start [clock milliseconds]
    if {[catch {char::characterise $root {*}$argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }

    # wall time, for the run-time budget
    puts [format "char: %s %s: %.0f s" {*}$argv [expr {([clock milliseconds] - $start) / 1000.0}]]
}
