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
            foreach load $char::clock_loads {
                set r [char::ramp [expr {$slew * 1e-9}]]
                set times [list [expr {$phase - $q / 2}] [expr {2 * $phase - $q / 2}] \
                    [expr {3 * $phase + $r / 2}] [expr {4 * $phase + $r / 2}] $precharge $evaluate]
                set moving [lmap {output list} [dict get $spec clock_arcs] {
                    expr {$state in $list ? $output : [continue]}
                }]
                lappend runs [dict create kind clock state $state slew $slew load $load \
                    params [char::run_params $spec $vdd $state $times {} $load $slew $moving] \
                    eval_edge [lindex $times 2] pre_edge [lindex $times 3] \
                    tstop [expr {[lindex $times 3] + 0.95 * $phase + $r}] r $r]

                # the evaluate edge twice more: straight from the DC state, and 2 ns after
                # the last input pair resolved in precharge; the slowest history goes in the table
                set edge [expr {40e-12 + $r / 2}]
                set times [list $edge 1e-6 2e-6 3e-6 $precharge $evaluate]
                set params [char::run_params $spec $vdd $state $times {} $load $slew $moving]
                dict set params q1 $r
                lappend runs [dict create kind cold state $state slew $slew load $load params $params \
                    eval_edge $edge tstop [expr {$phase + $edge + 1.5 * $r}] r $r]
                foreach {pin level} $state {
                    if {$pin eq [dict get $spec clock] || !$level} continue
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
                    lappend runs [dict create kind input input $input output $output state $state \
                        slew $slew load $load \
                        params [char::run_params $spec $vdd $state $times [list $input $t1 [expr {3.75 * $phase}] $r] $load $slew [list $output]] \
                        edge $t1 tstop [expr {$t1 + 0.95 * $phase}] r $r]
                }
            }
        }
    }

    # input capacitance: the pin rises and falls with the clock held
    dict for {pin state} [dict get $spec capacitance] {
        set level [dict get $state [dict get $spec clock]]
        set times [list 1e-6 2e-6 3e-6 4e-6 $level $level]
        lappend runs [dict create kind capacitance pin $pin state $state \
            params [char::run_params $spec $vdd $state $times [list $pin $phase [expr {2 * $phase}] $q] 0.001 [expr {$char::prep_slew * 1e9}]] \
            rise $phase fall [expr {2 * $phase}] tstop [expr {3 * $phase}] r $q]
    }

    # leakage: the DC operating point of each state
    foreach state [dict get $spec leakage] {
        set level [dict get $state [dict get $spec clock]]
        set times [list 1e-6 2e-6 3e-6 4e-6 $level $level]
        lappend runs [dict create kind leakage state $state \
            params [char::run_params $spec $vdd $state $times {} 0.001 [expr {$char::prep_slew * 1e9}]] r $q]
    }
    return $runs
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
        if {[dict get $run kind] eq "leakage"} {
            lappend lines "op"
            # power from every source, inputs held high included
            set terms [list "v(vdd)*i(vvdd)"]
            foreach pin [concat $clock [dict get $spec inputs]] {
                lappend terms "v($pin)*i(v_$pin)"
            }
            lappend lines "let supply = -([join $terms +])"
            lappend lines "echo \"leakage $index \$&supply\""
        } else {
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

# Measure one run's waveforms into a result dict
proc char::analyse {spec vdd run waves} {
    variable phase
    set clock [string tolower [dict get $spec clock]]
    set precharge [dict get $spec precharge]
    set times [dict get $waves time]
    set supply [dict get $waves i(vvdd)]
    set result [dict create]
    switch -- [dict get $run kind] {
        clock {
            set eval_edge [dict get $run eval_edge]
            set pre_edge [dict get $run pre_edge]
            set eval_dir [expr {$precharge ? "fall" : "rise"}]
            set pre_dir [expr {$precharge ? "rise" : "fall"}]
            set clockwave [dict get $waves v($clock)]
            set window [expr {0.95 * $phase}]

            # supply power in the settled evaluate and precharge states
            set leak_eval [expr {-$vdd * [measure::mean $times $supply [expr {$pre_edge - 0.25 * $phase}] [expr {$pre_edge - 0.05 * $phase}]]}]
            set leak_pre [expr {-$vdd * [measure::mean $times $supply [expr {$eval_edge - 0.25 * $phase}] [expr {$eval_edge - 0.05 * $phase}]]}]
            set supply_eval [expr {-$vdd * [measure::integrate $times $supply $eval_edge [expr {$eval_edge + $window}]]}]
            set supply_pre [expr {-$vdd * [measure::integrate $times $supply $pre_edge [expr {$pre_edge + $window}]]}]

            dict for {output states} [dict get $spec clock_arcs] {
                if {[dict get $run state] ni $states} continue
                set wave [dict get $waves v([string tolower $output])]
                set load [expr {[dict get $run load] * 1e-12}]
                foreach edge {eval pre} at [list $eval_edge $pre_edge] clock_dir [list $eval_dir $pre_dir] \
                        energy [list [expr {$supply_eval - $leak_eval * $window}] [expr {$supply_pre - $leak_pre * $window}]] {
                    # the output moves away from the level it held before the edge
                    set dir [expr {[measure::at $times $wave $at] > $vdd / 2 ? "fall" : "rise"}]
                    if {$dir eq "rise"} {
                        set energy [expr {$energy - $load * $vdd * $vdd}]
                    }
                    dict set result $output ${edge}_dir $dir
                    dict set result $output ${edge}_delay [measure::delay $times $clockwave $clock_dir $wave $dir $vdd [expr {$at - 1e-12}]]
                    dict set result $output ${edge}_slew [measure::slew $times $wave $dir $vdd $at]
                    dict set result $output ${edge}_energy $energy
                }
            }

            # charge into the clock pin over each measured edge
            set current [dict get $waves i(v_$clock)]
            set q_eval [measure::integrate $times $current [expr {$eval_edge - 1e-12}] [expr {$eval_edge + $window}]]
            set q_pre [measure::integrate $times $current [expr {$pre_edge - 1e-12}] [expr {$pre_edge + $window}]]
            dict set result clock_cap [expr {(abs($q_eval) + abs($q_pre)) / 2.0 / $vdd}]
        }
        cold - arrival {
            set eval_edge [dict get $run eval_edge]
            set eval_dir [expr {$precharge ? "fall" : "rise"}]
            set clockwave [dict get $waves v($clock)]
            dict for {output states} [dict get $spec clock_arcs] {
                if {[dict get $run state] ni $states} continue
                set wave [dict get $waves v([string tolower $output])]
                set dir [expr {[measure::at $times $wave $eval_edge] > $vdd / 2 ? "fall" : "rise"}]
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
            set start [measure::at $times $wave $edge]
            set out_dir [expr {$start > $vdd / 2 ? "fall" : "rise"}]
            set window [expr {0.95 * $phase}]
            set leak [expr {-$vdd * [measure::mean $times $supply [expr {$edge - 0.25 * $phase}] [expr {$edge - 0.05 * $phase}]]}]
            set energy [expr {-$vdd * [measure::integrate $times $supply $edge [expr {$edge + $window}]] - $leak * $window}]
            if {$out_dir eq "rise"} {
                set energy [expr {$energy - [dict get $run load] * 1e-12 * $vdd * $vdd}]
            }
            dict set result direction $out_dir
            dict set result delay [measure::delay $times $inwave rise $wave $out_dir $vdd [expr {$edge - 1e-12}]]
            dict set result slew [measure::slew $times $wave $out_dir $vdd $edge]
            dict set result energy $energy
        }
        capacitance {
            set current [dict get $waves i(v_[string tolower [dict get $run pin]])]
            set rise [dict get $run rise]
            set fall [dict get $run fall]
            # the edge and 100 ps after it, so that a resistive path through the cell adds little
            set span [expr {[dict get $run r] + 100e-12}]
            set q_rise [measure::integrate $times $current [expr {$rise - 1e-12}] [expr {$rise + $span}]]
            set q_fall [measure::integrate $times $current [expr {$fall - 1e-12}] [expr {$fall + $span}]]
            dict set result rise_cap [expr {abs($q_rise) / $vdd}]
            dict set result fall_cap [expr {abs($q_fall) / $vdd}]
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
    puts "char: $cell $corner_name: [llength $runs] transients"
    set deck [char::deck $cell $corner $spec [file normalize $netlist] $ports $runs]
    if {[catch {spice::run $folder $deck} text]} {
        error "ngspice failed for $cell at $corner_name: [string range $text [string length {ngspice failed: }] end]"
    }

    set results {}
    set index 0
    foreach run $runs {
        if {[dict get $run kind] eq "leakage"} {
            if {![regexp -line "^leakage $index (\\S+)\\s*$" $text -> power] || ![string is double -strict $power]} {
                error "$cell at $corner_name, run $index (leakage): no supply power in $folder/run.log"
            }
            lappend results [dict merge [dict remove $run params] [dict create measured [dict create power $power]]]
            incr index
            continue
        }
        set waves [measure::read_wrdata $folder/run$index.txt]
        if {[catch {char::analyse $spec $vdd $run $waves} measured]} {
            error "$cell at $corner_name, run $index ([dict get $run kind]): $measured"
        }
        lappend results [dict merge [dict remove $run params] [dict create measured $measured]]
        incr index
    }

    set result [dict create cell $cell corner $corner_name vdd $vdd spec $spec runs $results]
    set out [open $folder/result.tcl w]
    puts $out $result
    close $out
    puts "char: $cell $corner_name: done"
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/characterise.tcl CELL CORNER"
        exit 2
    }
    if {[catch {char::characterise $root {*}$argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}
