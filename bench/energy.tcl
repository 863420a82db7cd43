# Energy per cycle of the SDL cells and their nearest kit cells
# usage: tclsh bench/energy.tcl, run by signoff at each corner
set root [file normalize [file dirname [info script]]/..]
source $root/char/characterise.tcl

namespace eval energy {
    # Clock phases, 50% to 50%, and the edge of every input and clock (20 to 80%)
    variable precharge 1e-9
    variable evaluate 1e-9
    variable slew 50e-12
    variable load 3e-15

    # Longest time step; 10 ps raised the supply charge of sdl_mcc4_1 by 1.2% and took nearly four times as long
    variable max_step 50e-12

    # Arrival of each pair's 50% point from the evaluate edge's 50% point, first match wins
    variable arrivals {
        sdl_and2_1 {A -200e-12 B -100e-12}
        sdl_xor2_1 {A -200e-12 B -100e-12}
        sdl_mcc4_1 {C0 -100e-12 * -200e-12}
        sdl_cmpg_1 {Q 100e-12}
    }

    # Outputs are read this long before the precharge edge and must lie within 10% of a rail
    variable sample_before 100e-12
    variable rail_share 0.1

    # Short names of the printed figures
    variable short {sdl_and2_1 and2 sdl_xor2_1 xor2 sdl_cmpg_1 cmpg sdl_mcc4_1 mcc4}

    # Kit counterparts: instances as {cell {PIN NET ...}}, the rail of each kit input, outputs and functions
    variable kits {
        sdl_and2_1 {
            instances {{sg13g2_and2_1 {A A B B X X}}}
            inputs {A AH B BH}
            outputs {X {A & B}}
        }
        sdl_xor2_1 {
            instances {{sg13g2_xor2_1 {A A B B X X}}}
            inputs {A AH B BH}
            outputs {X {A ^ B}}
        }
        sdl_mcc4_1 {
            instances {
                {sg13g2_a21o_1 {A1 P0 A2 C0 B1 G0 X C1}}
                {sg13g2_a21o_1 {A1 P1 A2 C1 B1 G1 X C2}}
                {sg13g2_a21o_1 {A1 P2 A2 C2 B1 G2 X C3}}
                {sg13g2_a21o_1 {A1 P3 A2 C3 B1 G3 X C4}}
            }
            inputs {C0 C0H G0 G0H G1 G1H G2 G2H G3 G3H P0 P0H P1 P1H P2 P2H P3 P3H}
            outputs {
                C1 {(P0 & C0) | G0}
                C2 {(P1 & ((P0 & C0) | G0)) | G1}
                C3 {(P2 & ((P1 & ((P0 & C0) | G0)) | G1)) | G2}
                C4 {(P3 & ((P2 & ((P1 & ((P0 & C0) | G0)) | G1)) | G2)) | G3}
            }
        }
    }
}

# Legal expression of a cell from the [[cell]] tables of a signoff configuration
proc energy::read_legal {path cell} {
    set inside 0
    set name ""
    set found ""
    foreach line [split [views::slurp $path {signoff configuration}] \n] {
        if {[regexp {^\s*\[} $line]} {
            set inside [regexp {^\s*\[\[cell\]\]\s*$} $line]
            set name ""
            continue
        }
        if {!$inside} continue
        if {[regexp {^\s*name\s*=\s*"([^"]*)"} $line -> name]} continue
        if {$name eq $cell && [regexp {^\s*legal\s*=} $line]} {
            if {![regexp {^\s*legal\s*=\s*"([^"]+)"\s*$} $line -> found]} {
                error "$path: garbled legal expression of $cell"
            }
        }
    }
    if {$found eq ""} {
        error "$path: no legal expression of $cell"
    }
    return $found
}

# Value of a logic expression over pins, such as "CLKB | (AH & !AL)", at the given levels
proc energy::evaluate {expression levels} {
    set names [regexp -all -inline {[A-Za-z_]\w*} $expression]
    foreach name $names {
        if {![dict exists $levels $name]} {
            error "expression '$expression' names $name, which has no level"
        }
    }
    set text [regsub -all {[A-Za-z_]\w*} $expression {[dict get $levels &]}]
    if {[catch {expr [subst -nobackslashes -novariables $text]} value]} {
        error "garbled expression '$expression': $value"
    }
    return [expr {$value ? 1 : 0}]
}

# Every legal evaluation: each pair resolved either way, the first pair the most significant
proc energy::vectors {spec legal} {
    set pairs [dict get $spec pairs]
    if {[llength $pairs] == 0} {
        error "the arc list names no pair"
    }
    set clock [dict get $spec clock]
    set evaluate [expr {1 - [dict get $spec precharge]}]
    set count [llength $pairs]
    set found {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state [dict create]
        for {set index 0} {$index < $count} {incr index} {
            set bit [expr {($code >> ($count - 1 - $index)) & 1}]
            lassign [lindex $pairs $index] high low
            dict set state $high $bit
            dict set state $low [expr {1 - $bit}]
        }
        if {[energy::evaluate $legal [dict merge $state [list $clock $evaluate]]]} {
            lappend found $state
        }
    }
    if {[llength $found] == 0} {
        error "no legal evaluation"
    }
    return $found
}

# Name of a pair: its high rail less the trailing H
proc energy::pair_name {pair} {
    set high [lindex $pair 0]
    if {![regexp {^(.+)H$} $high -> name]} {
        error "pair $pair: its high rail does not end in H"
    }
    return $name
}

# Arrival of every pair from the first matching pattern: dict pair name -> seconds
proc energy::arrivals {pairs table} {
    set found [dict create]
    foreach pair $pairs {
        set name [energy::pair_name $pair]
        foreach {pattern offset} $table {
            if {[string match $pattern $name]} {
                if {![measure::finite $offset]} {
                    error "garbled arrival '$offset' for $name"
                }
                dict set found $name $offset
                break
            }
        }
        if {![dict exists $found $name]} {
            error "no arrival for pair $name"
        }
    }
    return $found
}

# Offset at which the pairs resolved so far first hold a listed overlap state, or empty
proc energy::opening {spec state arrivals} {
    set overlaps [dict get $spec overlap]
    if {[llength $overlaps] == 0} {
        return ""
    }
    set clock [dict get $spec clock]
    set order [lsort -real -stride 2 -index 1 $arrivals]
    set resolved [dict create $clock [dict get $spec precharge]]
    foreach {name offset} $order {
        foreach pair [dict get $spec pairs] {
            if {[energy::pair_name $pair] ne $name} continue
            foreach pin $pair {
                dict set resolved $pin [dict get $state $pin]
            }
        }
        if {$offset < 0 && [char::first_held $resolved $overlaps] ne ""} {
            return $offset
        }
    }
    return ""
}

# Cycle k: precharge from k*T, evaluate edge at k*T + precharge, precharge edge at (k+1)*T
proc energy::period {} {
    return [expr {$energy::precharge + $energy::evaluate}]
}

# Stimulus of the SDL cell: cycle 0 runs the last vector to settle, then every vector in turn
proc energy::sdl_case {cell spec ports legal} {
    variable arrivals
    variable sample_before
    set period [energy::period]
    set clock [dict get $spec clock]
    set precharge_level [dict get $spec precharge]
    set vectors [energy::vectors $spec $legal]
    set times [energy::arrivals [dict get $spec pairs] [dict get $arrivals $cell]]
    set runs [linsert $vectors 0 [lindex $vectors end]]

    # the clock and the rails, each a list of {time level} events
    set events [dict create $clock {}]
    foreach pin [dict get $spec inputs] {dict set events $pin {}}
    set windows {}
    set samples {}
    set index 0
    foreach state $runs {
        set start [expr {$index * $period}]
        set edge [expr {$start + $energy::precharge}]
        set back [expr {$start + $period}]
        dict lappend events $clock [list $edge [expr {1 - $precharge_level}]] [list $back $precharge_level]
        foreach pair [dict get $spec pairs] {
            set at [expr {$edge + [dict get $times [energy::pair_name $pair]]}]
            foreach pin $pair {
                if {[dict get $state $pin]} {
                    dict lappend events $pin [list $at 1] [list $back 0]
                }
            }
        }
        set open [energy::opening $spec $state $times]
        if {$index > 0 && $open ne ""} {
            lappend windows [list [expr {$edge + $open}] $edge]
        }

        # every output's level at the end of evaluation
        set levels [dict merge $state [list $clock [expr {1 - $precharge_level}]]]
        set expected {}
        foreach output [dict get $spec outputs] {
            lappend expected $output [energy::evaluate [dict get $spec functions $output] $levels]
        }
        lappend samples [list [expr {$back - $sample_before}] $expected]
        incr index
    }

    set initial [dict create $clock $precharge_level]
    foreach pin [dict get $spec inputs] {dict set initial $pin 0}
    set instance "xdut [join $ports] $cell"
    return [dict create cell $cell lines [list $instance] initial $initial events $events \
        clock $clock inputs [dict get $spec inputs] outputs [dict get $spec outputs] \
        windows $windows samples $samples cycles [llength $vectors] vectors $vectors]
}

# Stimulus of the kit counterpart: the SDL cell's vectors on single-rail inputs
proc energy::kit_case {cell spec kit netlist legal} {
    variable arrivals
    variable sample_before
    set period [energy::period]
    set vectors [energy::vectors $spec $legal]
    set times [energy::arrivals [dict get $spec pairs] [dict get $arrivals $cell]]
    set runs [linsert $vectors 0 [lindex $vectors end]]
    set inputs [dict get $kit inputs]

    # instances, each port on its net
    set lines {}
    set names {}
    set number 0
    foreach instance [dict get $kit instances] {
        lassign $instance kit_cell nets
        set ports [char::netlist_ports $netlist $kit_cell]
        set connections {}
        foreach port $ports {
            switch -- $port {
                VDD - VSS {lappend connections $port}
                default {
                    if {![dict exists $nets $port]} {
                        error "$kit_cell has port $port, which the bench does not connect"
                    }
                    lappend connections [dict get $nets $port]
                }
            }
        }
        lappend lines "xkit$number [join $connections] $kit_cell"
        lappend names $kit_cell
        incr number
    }

    # each input moves only where the vector changes it, at its pair's arrival
    set initial [dict create]
    set last [lindex $vectors end]
    dict for {input rail} $inputs {dict set initial $input [dict get $last $rail]}
    set events [dict create]
    dict for {input rail} $inputs {dict set events $input {}}
    set samples {}
    set level $initial
    set index 0
    foreach state $runs {
        set start [expr {$index * $period}]
        set edge [expr {$start + $energy::precharge}]
        dict for {input rail} $inputs {
            set new [dict get $state $rail]
            if {$new != [dict get $level $input]} {
                dict lappend events $input [list [expr {$edge + [dict get $times [energy::kit_pair $spec $rail]]}] $new]
                dict set level $input $new
            }
        }
        set expected {}
        dict for {output function} [dict get $kit outputs] {
            lappend expected $output [energy::evaluate $function $level]
        }
        lappend samples [list [expr {$start + $period - $sample_before}] $expected]
        incr index
    }
    return [dict create cell [join [lsort -unique $names] +] lines $lines initial $initial events $events \
        clock "" inputs [dict keys $inputs] outputs [dict keys [dict get $kit outputs]] \
        windows {} samples $samples cycles [llength $vectors] vectors $vectors]
}

# Pair name of a rail
proc energy::kit_pair {spec rail} {
    foreach pair [dict get $spec pairs] {
        if {$rail in $pair} {return [energy::pair_name $pair]}
    }
    error "rail $rail is in no pair"
}

# PWL of a source, and of its gate that is 1 while the source rises or stays high
proc energy::pwl {initial events} {
    set ramp [expr {$energy::slew / 0.6}]
    set wave [list 0 $initial]
    set gate [list 0 $initial]
    set level $initial
    set previous 0
    foreach event [lsort -real -index 0 $events] {
        lassign $event at new
        if {$new == $level} {
            error "event at $at leaves the level at $new"
        }
        set begin [expr {$at - $ramp / 2.0}]
        if {$begin - 2e-12 <= $previous} {
            error "events closer than one edge at $at"
        }
        lappend wave [format %.6g $begin] $level [format %.6g [expr {$at + $ramp / 2.0}]] $new
        lappend gate [format %.6g [expr {$begin - 1e-12}]] $level [format %.6g $begin] $new
        set level $new
        set previous [expr {$at + $ramp / 2.0}]
    }
    return [list $wave $gate]
}

# Deck of one case: every cycle in one transient, charges integrated by ngspice
proc energy::deck {case header netlists} {
    variable load
    set period [energy::period]
    set cycles [dict get $case cycles]
    set from [expr {$period + $energy::precharge / 2.0}]
    set to [expr {($cycles + 1) * $period + $energy::precharge / 2.0}]
    set lines [list "* energy per cycle of [dict get $case cell]" ".include $header"]
    foreach netlist $netlists {lappend lines ".include $netlist"}
    lappend lines {*}[dict get $case lines]
    lappend lines "v_vdd VDD 0 {vdd}" "v_vss VSS 0 0"

    # sources scaled to VDD, and their gates
    set sources [dict get $case inputs]
    if {[dict get $case clock] ne ""} {lappend sources [dict get $case clock]}
    foreach pin $sources {
        lassign [energy::pwl [dict get $case initial $pin] [dict get $case events $pin]] wave gate
        lappend lines "v_$pin $pin 0 PWL([join [lmap {t v} $wave {string cat $t " " [expr {$v ? "{vdd}" : 0}]}]])"
        lappend lines "v_g_$pin g_$pin 0 PWL([join $gate])"
    }
    set window {0 0}
    foreach pair [dict get $case windows] {
        lassign $pair open close
        lappend window [format %.6g [expr {$open - 1e-12}]] 0 [format %.6g $open] 1 \
            [format %.6g [expr {$close - 1e-12}]] 1 [format %.6g $close] 0
    }
    lappend lines "v_g_open g_open 0 PWL([join $window])"
    foreach output [dict get $case outputs] {
        lappend lines "c_load_$output $output 0 $load"
    }
    lappend lines ".option noinit klu method=gear reltol=1e-4"

    # charges over the counted cycles
    lappend lines ".control" "tran 1p [format %.6g [expr {$to + 10e-12}]] 0 $energy::max_step"
    lappend lines "let supply = -i(v_vdd)"
    lappend lines "let drive = -([join [lmap pin [dict get $case inputs] {string cat "i(v_$pin)*v(g_$pin)"}] { + }])"
    lappend lines "let sunk = ([join [lmap pin [dict get $case inputs] {string cat "i(v_$pin)*(1-v(g_$pin))"}] { + }])*v(g_open)"
    set names {supply drive sunk}
    if {[dict get $case clock] ne ""} {
        set clock [dict get $case clock]
        lappend lines "let clock = -i(v_$clock)*v(g_$clock)"
        lappend names clock
    }
    foreach name $names {
        lappend lines "meas tran q_$name integ $name from=[format %.6g $from] to=[format %.6g $to]"
        lappend lines "echo \"charge $name \$&q_$name\""
    }

    # outputs at the start of every counted cycle, at the end of its evaluation and after the last
    set index 0
    foreach sample [dict get $case samples] {
        if {$index > 0} {
            lassign $sample at expected
            set start [expr {$index * $period + $energy::precharge / 2.0}]
            foreach {output level} $expected {
                lappend lines "meas tran b_${index}_$output find v($output) at=[format %.6g $start]"
                lappend lines "meas tran s_${index}_$output find v($output) at=[format %.6g $at]"
                lappend lines "echo \"sample $index $output \$&b_${index}_$output \$&s_${index}_$output\""
            }
        }
        incr index
    }
    foreach output [dict get $case outputs] {
        lappend lines "meas tran e_$output find v($output) at=[format %.6g $to]"
        lappend lines "echo \"end $output \$&e_$output\""
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Charges, output samples and last levels from the log: dict charges -> {name coulombs},
# samples -> {index {output {start end}}}, ends -> {output volts}
proc energy::parse {log case} {
    set charges [dict create]
    foreach {line name value} [regexp -all -inline -line {^charge (\w+) (\S+)\s*$} $log] {
        if {![measure::finite $value]} {
            error "garbled charge $name '$value'"
        }
        dict set charges $name $value
    }
    set names {supply drive sunk}
    if {[dict get $case clock] ne ""} {lappend names clock}
    foreach name $names {
        if {![dict exists $charges $name]} {
            error "no charge $name in the ngspice log"
        }
    }
    set ends [dict create]
    foreach {line output value} [regexp -all -inline -line {^end (\w+) (\S+)\s*$} $log] {
        if {![measure::finite $value]} {
            error "garbled last level of $output: '$value'"
        }
        dict set ends $output $value
    }
    foreach output [dict get $case outputs] {
        if {![dict exists $ends $output]} {
            error "no last level of $output in the ngspice log"
        }
    }
    set samples [dict create]
    foreach {line index output before value} [regexp -all -inline -line {^sample (\d+) (\w+) (\S+) (\S+)\s*$} $log] {
        if {![measure::finite $before] || ![measure::finite $value]} {
            error "garbled sample of $output in cycle $index: '$before $value'"
        }
        dict set samples $index $output [list $before $value]
    }
    return [dict create charges $charges samples $samples ends $ends]
}

# Every output at its rail in every counted cycle; a wrong one fails the run
proc energy::check_samples {case samples vdd} {
    variable rail_share
    set wrong {}
    set index 0
    foreach sample [dict get $case samples] {
        if {$index > 0} {
            lassign $sample at expected
            foreach {output level} $expected {
                if {![dict exists $samples $index $output]} {
                    error "no sample of $output in cycle $index"
                }
                set volts [lindex [dict get $samples $index $output] 1]
                set share [expr {$volts / $vdd}]
                if {($level && $share < 1 - $rail_share) || (!$level && $share > $rail_share)} {
                    lappend wrong "$output [format %.3f $volts] V in cycle $index, [expr {$level ? "high" : "low"}] wanted"
                }
            }
        }
        incr index
    }
    if {[llength $wrong]} {
        error "[dict get $case cell]: [llength $wrong] outputs off their rail, first [lindex $wrong 0]"
    }
    return
}

# Energies per cycle in fJ from the charges: input, internal, clock, load, total and overlap
proc energy::figures {charges cycles windows vdd} {
    if {$cycles < 1} {
        error "no counted cycle"
    }
    set scale [expr {$vdd * 1e15 / $cycles}]
    set input [expr {[dict get $charges drive] * $scale}]
    set load [expr {[dict get $charges charging] * $scale}]
    set internal [expr {[dict get $charges supply] * $scale - $load}]
    set clock [expr {[dict exists $charges clock] ? [dict get $charges clock] * $scale : 0.0}]
    set figures [dict create input_fj $input internal_fj $internal clock_fj $clock \
        total_fj [expr {$input + $internal + $clock}] load_fj $load]
    if {[llength $windows] > 0} {
        set open 0.0
        foreach window $windows {
            lassign $window start end
            set open [expr {$open + $end - $start}]
        }
        set overlap [expr {[dict get $charges sunk] * $scale}]
        dict set figures overlap_fj $overlap
        dict set figures overlap_ps [expr {$open * 1e12 / [llength $windows]}]
        dict set figures overlap_fj_per_ps [expr {[dict get $charges sunk] * $vdd * 1e15 / ($open * 1e12)}]
    }
    return $figures
}

# Charge that the loads take: C times each output's rises from the start of a cycle to the
# end of its evaluation and on to the next cycle. A glitch that returns between two of these
# samples stays in the internal part.
proc energy::load_charge {samples ends} {
    set rise 0.0
    set count [dict size $samples]
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $samples $index]} {
            error "no samples of cycle $index"
        }
        dict for {output levels} [dict get $samples $index] {
            lassign $levels before after
            set next [expr {$index < $count ? [lindex [dict get $samples [expr {$index + 1}] $output] 0] : [dict get $ends $output]}]
            set rise [expr {$rise + max(0.0, $after - $before) + max(0.0, $next - $after)}]
        }
    }
    return [expr {$rise * $energy::load}]
}

# Run one case and return its figures
proc energy::run_case {case header netlists folder vdd} {
    set log [spice::run $folder [energy::deck $case $header $netlists]]
    set parsed [energy::parse $log $case]
    energy::check_samples $case [dict get $parsed samples] $vdd
    dict set parsed charges charging [energy::load_charge [dict get $parsed samples] [dict get $parsed ends]]
    return [energy::figures [dict get $parsed charges] [dict get $case cycles] [dict get $case windows] $vdd]
}

proc energy::main {root} {
    global env
    variable short
    variable kits
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "$name is not set; signoff runs this bench"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    set cells $env(SIGNOFF_NETLIST)
    set carry [file normalize $root/build/extracted/sdl_mcc4_1.spice]
    puts "energy bench: $env(SIGNOFF_CORNER), VDD $vdd V, load [expr {$energy::load * 1e15}] fF, slew [expr {$energy::slew * 1e12}] ps"

    foreach cell {sdl_and2_1 sdl_xor2_1 sdl_cmpg_1 sdl_mcc4_1} {
        set spec [char::read_arcs $root/cells/$cell/$cell.arcs]
        if {$cell eq "sdl_mcc4_1"} {
            set legal [energy::read_legal $root/signoff/sdl_mcc4_1.toml $cell]
            set netlist $carry
        } else {
            set legal [energy::read_legal $root/signoff/sdl.toml $cell]
            set netlist $cells
        }
        set name [dict get $short $cell]

        # the SDL cell
        set started [clock milliseconds]
        set case [energy::sdl_case $cell $spec [char::netlist_ports $netlist $cell] $legal]
        set figures [energy::run_case $case $env(SIGNOFF_HEADER) [list $netlist] $env(SIGNOFF_DIR)/$cell $vdd]
        puts [format "energy bench: %s, %d vectors, %.1f s" $cell [dict get $case cycles] [expr {([clock milliseconds] - $started) / 1000.0}]]
        dict for {key value} $figures {
            puts [format "%s_%s = %.4g" $name $key $value]
        }

        # its kit counterpart
        if {![dict exists $kits $cell]} continue
        set started [clock milliseconds]
        set case [energy::kit_case $cell $spec [dict get $kits $cell] $cells $legal]
        set figures [energy::run_case $case $env(SIGNOFF_HEADER) [list $cells] $env(SIGNOFF_DIR)/kit_$cell $vdd]
        puts [format "energy bench: %s for %s, %.1f s" [dict get $case cell] $cell [expr {([clock milliseconds] - $started) / 1000.0}]]
        dict for {key value} $figures {
            if {$key eq "clock_fj"} continue
            puts [format "kit_%s_%s = %.4g" $name $key $value]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 0} {
        puts stderr "usage: tclsh bench/energy.tcl"
        exit 2
    }
    if {[catch {energy::main $root} message]} {
        puts stderr "energy bench: $message"
        exit 1
    }
}
