# Delay bench of the SDL cells and the nearest kit cells
# usage: tclsh bench/delay.tcl, run by signoff at each corner
set root [file normalize [file dirname [info script]]/..]
source $root/char/characterise.tcl

namespace eval delay {
    # One point of the clock-arc grid: input slew (20 to 80%) and output load
    variable slew 0.05e-9
    variable load 3e-15

    # Edge times at 50%: the CMPG clocks rise, the early pairs resolve, the measured edges
    # come, and kit inputs fall back
    variable times {clock 0.25e-9 early 0.5e-9 edge 1.5e-9 back 2.3e-9 stop 3.0e-9}

    # SDL gates: the outputs measured and the pairs that resolve last through a CMPG.
    # The carry cell runs its one clock-arc state per output, the slowest case of the
    # chain, with G0 last because its late rise sets that case.
    variable gates {
        and2 {cell sdl_and2_1 outputs {QH QL} pairs {AH BH}}
        xor2 {cell sdl_xor2_1 outputs {QH QL} pairs {AH BH}}
        mcc4 {cell sdl_mcc4_1 outputs {C4H C4L} pairs {G0H}}
    }
    variable completion sdl_cmpg_1

    # Kit gates: the input that moves, the levels of the others, and whether the output
    # follows the input (positive) or opposes it
    variable kit_cases {
        and2 sg13g2_and2_1 A {B 1} positive
        and2 sg13g2_and2_1 B {A 1} positive
        xor2 sg13g2_xor2_1 A {B 0} positive
        xor2 sg13g2_xor2_1 A {B 1} negative
        xor2 sg13g2_xor2_1 B {A 0} positive
        xor2 sg13g2_xor2_1 B {A 1} negative
    }

    # Four a21o_1 as a ripple carry: X = A1 A2 + B1 with A1 the propagate, A2 the carry in
    # and B1 the generate
    variable carry_cell sg13g2_a21o_1
    variable carry_bits 4

    # Netlists that signoff does not supply, from signoff extract
    variable extracted {sdl_mcc4_1 sg13g2_and2_1 sg13g2_xor2_1 sg13g2_a21o_1}

    variable options ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09"
    variable max_step 2e-12
}

# A PWL source from a start level that toggles at each 50% time with the bench's slew
proc delay::source {name node vdd start toggles} {
    variable slew
    set ramp [char::ramp $slew]
    set level $start
    set points [list 0 [format %.6g [expr {$level * $vdd}]]]
    set last -1
    foreach at $toggles {
        set begin [expr {$at - $ramp / 2.0}]
        if {$begin <= $last} {
            error "source $name: edges at [join $toggles {, }] s overlap"
        }
        set level [expr {1 - $level}]
        set last [expr {$at + $ramp / 2.0}]
        lappend points [format %.6g $begin] [format %.6g [expr {(1 - $level) * $vdd}]] \
            [format %.6g $last] [format %.6g [expr {$level * $vdd}]]
    }
    return "v$name $node 0 PWL([join $points { }])"
}

# An instance with its pins on the given nodes, supplies on vdd and ground
proc delay::instance {name cell ports nodes} {
    set words [list x$name]
    foreach port $ports {
        if {[dict exists $nodes $port]} {
            lappend words [dict get $nodes $port]
        } elseif {$port eq "VDD"} {
            lappend words vdd
        } elseif {$port eq "VSS"} {
            lappend words 0
        } else {
            error "$cell port $port has no node in case $name"
        }
    }
    foreach pin [dict keys $nodes] {
        if {$pin ni $ports} {
            error "case $name names pin $pin, which $cell does not have"
        }
    }
    lappend words $cell
    return [join $words]
}

# The rail of a pair that is high in a state, failing on an unresolved pair
proc delay::high_rail {state pair} {
    lassign $pair high low
    foreach rail $pair {
        if {![dict exists $state $rail]} {
            error "state '$state' does not name $rail"
        }
    }
    switch -- [dict get $state $high][dict get $state $low] {
        10 {return $high}
        01 {return $low}
    }
    error "state '$state' leaves the pair $high $low unresolved"
}

# Cases of one SDL gate: every clock-arc state of each output, once with CLKB falling and
# once for each pair resolving last through a CMPG
proc delay::gate_cases {name gate spec ports cmpg_ports vdd} {
    variable times
    variable load
    variable completion
    set cell [dict get $gate cell]
    set clock [dict get $spec clock]
    set outputs [dict get $spec outputs]
    set cases {}
    set index 0

    foreach output [dict get $gate outputs] {
        if {![dict exists $spec clock_arcs $output]} {
            error "$cell has no clock arc of $output"
        }
        foreach state [dict get $spec clock_arcs $output] {
            set lasts [concat [list {}] [dict get $gate pairs]]
            foreach last $lasts {
                set prefix ${name}_$index
                incr index
                set lines {}
                set nodes [dict create]

                # find the pair that resolves last
                set last_pair {}
                foreach pair [dict get $spec pairs] {
                    if {$last ne "" && [lindex $pair 0] eq $last} {set last_pair $pair}
                }
                if {$last ne "" && $last_pair eq ""} {
                    error "$cell has no pair with the high rail $last"
                }

                # input rails: the high ones rise early, the last pair's at the edge
                set trigger {}
                foreach pair [dict get $spec pairs] {
                    set rail [delay::high_rail $state $pair]
                    foreach pin $pair {
                        dict set nodes $pin ${prefix}_$pin
                        if {$pin ne $rail} {
                            lappend lines [delay::source ${prefix}_$pin ${prefix}_$pin $vdd 0 {}]
                        } elseif {$pair eq $last_pair} {
                            lappend lines [delay::source ${prefix}_$pin ${prefix}_$pin $vdd 0 [list [dict get $times edge]]]
                            set trigger [list ${prefix}_$pin rise]
                        } else {
                            lappend lines [delay::source ${prefix}_$pin ${prefix}_$pin $vdd 0 [list [dict get $times early]]]
                        }
                    }
                }
                foreach pin [dict get $spec inputs] {
                    if {![dict exists $nodes $pin]} {
                        error "$cell input $pin is in no pair"
                    }
                }

                # clock: its own falling edge, or the CMP of a CMPG on the last pair
                dict set nodes $clock ${prefix}_$clock
                if {$last eq ""} {
                    lappend lines [delay::source ${prefix}_$clock ${prefix}_$clock $vdd 1 [list [dict get $times edge]]]
                    set trigger [list ${prefix}_$clock fall]
                    set figure ${name}_clkb_[string tolower $output]_ps
                } else {
                    lassign $last_pair high low
                    lappend lines [delay::instance ${prefix}_done $completion $cmpg_ports \
                        [dict create QH [dict get $nodes $high] QL [dict get $nodes $low] CLK clk CMP ${prefix}_$clock]]
                    set figure ${name}_[string tolower [string range $last 0 end-1]]_[string tolower $output]_ps
                }

                foreach pin $outputs {
                    dict set nodes $pin ${prefix}_$pin
                    lappend lines "c${prefix}_$pin ${prefix}_$pin 0 $load"
                }
                lappend lines [delay::instance $prefix $cell $ports $nodes]
                lappend cases [dict create figure $figure lines $lines \
                    measures [list [concat $trigger [list ${prefix}_$output rise]]]]
            }
        }
    }
    return $cases
}

# Cases of the kit gates: each input rises at the edge and falls back, the others held
proc delay::kit_cases {ports vdd} {
    variable kit_cases
    variable times
    variable load
    set cases {}
    set index 0
    foreach {name cell input sides sense} $kit_cases {
        set prefix kit_${name}_$index
        incr index
        set nodes [dict create $input ${prefix}_$input X ${prefix}_x]
        set lines [list [delay::source ${prefix}_$input ${prefix}_$input $vdd 0 \
            [list [dict get $times edge] [dict get $times back]]]]
        dict for {pin level} $sides {
            dict set nodes $pin ${prefix}_$pin
            lappend lines [delay::source ${prefix}_$pin ${prefix}_$pin $vdd $level {}]
        }
        lappend lines "c${prefix}_x ${prefix}_x 0 $load"
        lappend lines [delay::instance $prefix $cell [dict get $ports $cell] $nodes]
        set in [string tolower $input]
        if {$sense eq "positive"} {
            set measures [list [list ${prefix}_$input rise ${prefix}_x rise] [list ${prefix}_$input fall ${prefix}_x fall]]
        } else {
            set measures [list [list ${prefix}_$input fall ${prefix}_x rise] [list ${prefix}_$input rise ${prefix}_x fall]]
        }
        lappend cases [dict create figure kit_${name}_${in}_rise_ps lines $lines measures [list [lindex $measures 0]]]
        lappend cases [dict create figure kit_${name}_${in}_fall_ps lines {} measures [list [lindex $measures 1]]]
    }
    return $cases
}

# The kit's ripple carry: a carry generated at bit 0 and propagated through the others
proc delay::carry_cases {ports vdd} {
    variable carry_cell
    variable carry_bits
    variable times
    variable load
    set lines [list [delay::source carry_g0 carry_g0 $vdd 0 [list [dict get $times edge] [dict get $times back]]]]
    lappend lines [delay::source carry_low carry_low $vdd 0 {}]
    lappend lines [delay::source carry_high carry_high $vdd 1 {}]

    # bit 0 has no carry in and does not propagate; the others only propagate
    for {set bit 0} {$bit < $carry_bits} {incr bit} {
        set carry_out carry_c[expr {$bit + 1}]
        if {$bit == 0} {
            set nodes [dict create A1 carry_low A2 carry_low B1 carry_g0 X $carry_out]
        } else {
            set nodes [dict create A1 carry_high A2 carry_c$bit B1 carry_low X $carry_out]
        }
        lappend lines [delay::instance carry_$bit $carry_cell [dict get $ports $carry_cell] $nodes]
    }
    lappend lines "ccarry_out $carry_out 0 $load"
    return [list \
        [dict create figure kit_carry_rise_ps lines $lines measures [list [list carry_g0 rise $carry_out rise]]] \
        [dict create figure kit_carry_fall_ps lines {} measures [list [list carry_g0 fall $carry_out fall]]]]
}

# The deck: every case side by side in one transient
proc delay::deck {corner header netlists cases vdd} {
    variable times
    variable options
    variable max_step
    set lines [list "* Delay bench of the SDL cells and kit cells at $corner" ".include $header"]
    foreach netlist $netlists {
        lappend lines ".include $netlist"
    }
    lappend lines "vvdd vdd 0 $vdd"
    lappend lines [delay::source clk clk $vdd 0 [list [dict get $times clock]]]
    set measures {}
    foreach case $cases {
        lappend lines {*}[dict get $case lines]
        lappend measures {*}[dict get $case measures]
    }
    lappend lines $options ".control" "tran 1p [dict get $times stop] 0 $max_step"
    set half [expr {$vdd / 2.0}]
    set index 0
    foreach measure $measures {
        lassign $measure from from_dir to to_dir
        lappend lines "meas tran m$index trig v($from) val=$half $from_dir=1 targ v($to) val=$half $to_dir=1"
        lappend lines "echo \"case $index \$&m$index\""
        incr index
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# The delays that the log echoes, in measurement order
proc delay::read_log {log count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        if {![regexp -line "^case $index (\\S+)\\s*$" $log -> value] || ![measure::finite $value]} {
            error "measurement $index found no delay"
        }
        lappend values $value
    }
    return $values
}

# The figures: the slowest delay of each figure's cases, in ps, in the cases' order
proc delay::figures {cases values} {
    set figures [dict create]
    set index 0
    foreach case $cases {
        foreach measure [dict get $case measures] {
            set value [expr {[lindex $values $index] * 1e12}]
            incr index
            if {$value <= 0} {
                error "[dict get $case figure]: the output moved before its input ($value ps)"
            }
            set name [dict get $case figure]
            if {![dict exists $figures $name] || $value > [dict get $figures $name]} {
                dict set figures $name $value
            }
        }
    }
    if {$index != [llength $values]} {
        error "[llength $values] delays for $index measurements"
    }
    return $figures
}

# Every case of the bench, with the arc lists under root and the netlists that signoff
# does not supply in the extracted folder
proc delay::cases {root extracted_dir netlist vdd} {
    variable gates
    variable completion
    variable extracted
    variable carry_cell
    set ports [dict create]
    foreach cell [list $completion {*}[lmap gate [dict values $gates] {dict get $gate cell}]] {
        set path [expr {$cell in $extracted ? "$extracted_dir/$cell.spice" : $netlist}]
        dict set ports $cell [char::netlist_ports $path $cell]
    }
    foreach cell $extracted {
        if {![dict exists $ports $cell]} {
            dict set ports $cell [char::netlist_ports $extracted_dir/$cell.spice $cell]
        }
    }

    set cases {}
    dict for {name gate} $gates {
        set cell [dict get $gate cell]
        set spec [char::read_arcs $root/cells/$cell/$cell.arcs]
        lappend cases {*}[delay::gate_cases $name $gate $spec [dict get $ports $cell] [dict get $ports $completion] $vdd]
    }
    lappend cases {*}[delay::kit_cases $ports $vdd]
    lappend cases {*}[delay::carry_cases $ports $vdd]
    return $cases
}

proc delay::main {root extracted_dir} {
    global env
    variable extracted
    variable slew
    variable load
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "$name is not set; signoff runs this bench"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    set start [clock milliseconds]
    set cases [delay::cases $root $extracted_dir $env(SIGNOFF_NETLIST) $vdd]
    set count [llength [concat {*}[lmap case $cases {dict get $case measures}]]]
    puts "delay bench: $count delays at $env(SIGNOFF_CORNER) in one transient"

    set netlists [list $env(SIGNOFF_NETLIST) {*}[lmap cell $extracted {string cat $extracted_dir/$cell.spice}]]
    set deck [delay::deck $env(SIGNOFF_CORNER) $env(SIGNOFF_HEADER) $netlists $cases $vdd]
    set log [spice::run $env(SIGNOFF_DIR)/sim $deck]
    set figures [delay::figures $cases [delay::read_log $log $count]]
    puts [format "delay bench: ngspice done after %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

    puts "slew_ps = [format %.4g [expr {$slew * 1e12}]]"
    puts "load_ff = [format %.4g [expr {$load * 1e15}]]"
    dict for {name value} $figures {
        puts "$name = [format %.2f $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 0} {
        puts stderr "usage: tclsh bench/delay.tcl"
        exit 2
    }
    if {[catch {delay::main $root $root/build/extracted} message]} {
        puts stderr "delay bench: $message"
        exit 1
    }
}
