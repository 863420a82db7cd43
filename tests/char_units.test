# Characteriser units on hand-built waveforms
source [file join [file dirname [info script]] common.tcl]
source $root/char/characterise.tcl
source $root/char/liberty.tcl

set scratch [makeDirectory char_units]

# Match lists of numbers within 1e-18 (charges, energies and capacitances in SI units);
# words that are no numbers must be equal
proc within_atto {expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach want $expected got $actual {
        if {![string is double -strict $want]} {
            if {$want ne $got} {return 0}
        } elseif {![string is double -strict $got] || abs($got - $want) > 1e-18} {
            return 0
        }
    }
    return 1
}
customMatch atto within_atto

# Sample piecewise-linear signals, each {t v t v ...}, on the union of their breakpoints
proc pwl_waves {signals} {
    set times {}
    dict for {name points} $signals {
        foreach {t v} $points {lappend times $t}
    }
    set times [lsort -real -unique $times]
    set waves [dict create time $times]
    dict for {name points} $signals {
        set ts {}
        set vs {}
        foreach {t v} $points {
            lappend ts $t
            lappend vs $v
        }
        dict set waves $name [lmap t $times {measure::at $ts $vs $t}]
    }
    return $waves
}

# One clock arc, CLKB precharging high, QH the only output, VDD of 1 V
set spec [dict create clock CLKB precharge 1 inputs AH outputs QH functions {QH {!CLKB & AH}} \
    clock_arcs {QH {{AH 1}}} input_arcs {{AH QH} {{CLKB 0}}} capacitance {AL {CLKB 1}} \
    leakage {} overlap {} pairs {}]

# A clock run: CLKB falls at 2 ns and rises at 4 ns; VDD draws 1 uA in precharge and
# 2 uA in evaluation, with 10 fC at the evaluate edge and 2 fC at the precharge edge;
# the clock pin takes 0.3 uA in precharge and 0.1 uA in evaluation, and 6 fC leave it
# at the evaluate edge, 4 fC enter at the precharge edge. The operating points of the
# two states give the same standing currents.
proc clock_waves {output_rises} {
    set low [expr {$output_rises ? 0 : 1}]
    set high [expr {1 - $low}]
    pwl_waves [dict create \
        v(clkb) {0 1 2.0e-9 1 2.04e-9 0 4.0e-9 0 4.04e-9 1 6e-9 1} \
        v(qh) [list 0 $low 2.02e-9 $low 2.06e-9 $high 4.02e-9 $high 4.06e-9 $low 6e-9 $low] \
        i(vvdd) {0 -1e-6 1.999e-9 -1e-6 2.0e-9 -2e-6 2.05e-9 -2.02e-4 2.1e-9 -2e-6 3.999e-9 -2e-6
                 4.0e-9 -1e-6 4.05e-9 -4.1e-5 4.1e-9 -1e-6 6e-9 -1e-6} \
        i(v_clkb) {0 -3e-7 1.999e-9 -3e-7 2.0e-9 -1e-7 2.02e-9 2.999e-4 2.04e-9 -1e-7 3.999e-9 -1e-7
                   4.0e-9 -3e-7 4.02e-9 -2.003e-4 4.04e-9 -3e-7 6e-9 -3e-7}]
}
set clock_run [dict create kind clock state {AH 1} slew 0.02 load 0.001 eval_edge 2e-9 pre_edge 4e-9 tstop 6e-9 r 4e-11 \
    standing {eval {state {CLKB 0 AH 1} vdd_power 2e-6 clock_current 1e-7} pre {state {CLKB 1 AH 1} vdd_power 1e-6 clock_current 3e-7}}]

# An input run: AH rises at 2 ns; VDD draws 1 uA before and 3 uA after, with 10 fC at the edge
proc input_waves {} {
    pwl_waves [dict create \
        v(ah) {0 0 2.0e-9 0 2.04e-9 1 4e-9 1} \
        v(qh) {0 0 2.04e-9 0 2.08e-9 1 4e-9 1} \
        i(vvdd) {0 -1e-6 1.999e-9 -1e-6 2.0e-9 -3e-6 2.05e-9 -2.03e-4 2.1e-9 -3e-6 4e-9 -3e-6}]
}
set input_run [dict create kind input input AH output QH state {CLKB 0} slew 0.02 load 0.001 edge 2e-9 tstop 4e-9 r 4e-11 \
    standing {new {state {CLKB 0 AH 1} vdd_power 3e-6 clock_current 0}}]

# A capacitance run: AL rises at 2 ns and falls at 4 ns through a 100 kohm path to ground;
# 2 fC enter at the rise and 3 fC leave at the fall beside the resistive current
proc capacitance_waves {} {
    pwl_waves [dict create \
        v(al) {0 0 2.0e-9 0 2.05e-9 0.5 2.1e-9 1 4.0e-9 1 4.05e-9 0.5 4.1e-9 0 6e-9 0} \
        i(v_al) {0 0 2.0e-9 0 2.05e-9 -4.5e-5 2.1e-9 -1e-5 4.0e-9 -1e-5 4.05e-9 5.5e-5 4.1e-9 0 6e-9 0} \
        i(vvdd) {0 0 6e-9 0}]
}
set sweep [dict create v-sweep {0 0.5 1} v(al) {0 0.5 1} i(v_al) {0 -5e-6 -1e-5}]
set capacitance_run [dict create kind capacitance pin AL state {CLKB 1} rise 2e-9 fall 4e-9 tstop 6e-9 r 1e-10]

# Clock-arc energy and the load's C*VDD^2

test energy-rise-at-eval {an output rising at the evaluate edge has C*VDD^2 taken from the evaluate energy only} -body {
    set measured [char::analyse $spec 1.0 $clock_run [clock_waves 1]]
    list [dict get $measured QH eval_dir] [dict get $measured QH pre_dir] \
        [dict get $measured QH eval_energy] [dict get $measured QH pre_energy]
} -match atto -result {rise fall 9e-15 2e-15}

test energy-rise-at-pre {an output rising at the precharge edge has C*VDD^2 taken from the precharge energy only} -body {
    set measured [char::analyse $spec 1.0 $clock_run [clock_waves 0]]
    list [dict get $measured QH eval_dir] [dict get $measured QH pre_dir] \
        [dict get $measured QH eval_energy] [dict get $measured QH pre_energy]
} -match atto -result {fall rise 1e-14 1e-15}

test energy-clock-windows {the clock-arc energies are the same over 1.0 and 1.9 ns} -body {
    set short [char::analyse $spec 1.0 $clock_run [clock_waves 1] 1.0e-9]
    set long [char::analyse $spec 1.0 $clock_run [clock_waves 1] 1.9e-9]
    list [dict get $short QH eval_energy] [dict get $long QH eval_energy] \
        [dict get $short QH pre_energy] [dict get $long QH pre_energy]
} -match atto -result {9e-15 9e-15 2e-15 2e-15}

test energy-clock-delay {the evaluate and precharge delays are 20 ps and the slews 24 ps} -body {
    set measured [char::analyse $spec 1.0 $clock_run [clock_waves 1]]
    lmap key {eval_delay eval_slew pre_delay pre_slew} {dict get $measured QH $key}
} -match atto -result {20e-12 24e-12 20e-12 24e-12}

# the standing power of the new state (3 uW) is taken out; the old state's (1 uW) would add 2 uW over the window
test energy-input-windows {an input arc's energy takes the new state's standing power out, over 1.0 and 1.9 ns alike} -body {
    set short [char::analyse $spec 1.0 $input_run [input_waves] 1.0e-9]
    set long [char::analyse $spec 1.0 $input_run [input_waves] 1.9e-9]
    list [dict get $short direction] [dict get $short energy] [dict get $long energy]
} -match atto -result {rise 9e-15 9e-15}

# over a window of 50 ps, half the edge's 10 fC has come from VDD and QH has reached
# 0.75 V, so 0.75 fJ of the load's 1 fJ is taken from 5 fJ
test energy-partial-swing {a rising output takes out only the charge its load took within the window} -body {
    set measured [char::analyse $spec 1.0 $clock_run [clock_waves 1] 0.05e-9]
    dict get $measured QH eval_energy
} -match atto -result 4.25e-15

test energy-window-past-end {a window that runs past the waveform fails} -body {
    char::analyse $spec 1.0 $input_run [input_waves] 2.1e-9
} -returnCodes error -match glob -result {*lies outside the waveform}

test energy-no-standing {an input run without the standing power of its new state fails} -body {
    char::analyse $spec 1.0 [dict remove $input_run standing] [input_waves]
} -returnCodes error -match glob -result {no standing vdd_power after the new edge}

test standing-attach {each edge takes the operating point of its own state, in either order of the points} -body {
    set edges {eval {state {CLKB 0 AH 1}} pre {state {CLKB 1 AH 1}}}
    set points {{AH 1 CLKB 1} {vdd_power 1e-6 clock_current 3e-7} {CLKB 0 AH 1} {vdd_power 2e-6 clock_current 1e-7}}
    set reversed [concat [lrange $points 2 3] [lrange $points 0 1]]
    list [dict get [char::attach_standing $edges $points] eval vdd_power] [dict get [char::attach_standing $edges $reversed] pre clock_current]
} -result {2e-6 3e-7}

test standing-missing {an edge whose state has no operating point fails} -body {
    char::attach_standing {new {state {CLKB 0 AH 1}}} {{CLKB 0 AH 0} {vdd_power 1e-6 clock_current 0}}
} -returnCodes error -match glob -result {no operating point of the state 'CLKB 0 AH 1' after the new edge}

# Direction at VDD/2

test direction-above-half {a wave just above VDD/2 at the edge falls} -body {
    char::direction {0 1e-9} {0.6001 0.6001} 0.5e-9 1.2
} -result fall

test direction-below-half {a wave just below VDD/2 at the edge rises} -body {
    char::direction {0 1e-9} {0.5999 0.5999} 0.5e-9 1.2
} -result rise

test direction-crossing {the level at the edge decides, not the level later} -body {
    list [char::direction {0 1e-9 2e-9} {0 0 1.2} 1e-9 1.2] [char::direction {0 1e-9 2e-9} {1.2 1.2 0} 1e-9 1.2]
} -result {rise fall}

# Clock pin capacitance

# 6 fC leave at the evaluate edge and 4 fC enter at the precharge edge, so the mean is 5 fF;
# left in, the DC currents would make it 5.19 fF
test clock-cap-mean {the clock capacitance is the mean of both edges' charge over VDD, DC taken out} -body {
    dict get [char::analyse $spec 1.0 $clock_run [clock_waves 1]] clock_cap
} -match atto -result 5e-15

test clock-cap-windows {the clock capacitance is the same over 1.0 and 1.9 ns} -body {
    list [dict get [char::analyse $spec 1.0 $clock_run [clock_waves 1] 1.0e-9] clock_cap] \
        [dict get [char::analyse $spec 1.0 $clock_run [clock_waves 1] 1.9e-9] clock_cap]
} -match atto -result {5e-15 5e-15}

# Input pin capacitance without DC

test pin-cap-without-dc {a pin's capacitance leaves out the current it draws at each voltage} -body {
    set measured [char::analyse $spec 1.0 $capacitance_run [capacitance_waves] {} $sweep]
    lmap key {rise_cap fall_cap dc_current} {dict get $measured $key}
} -match atto -result {2e-15 3e-15 1e-5}

test pin-cap-windows {the pin capacitance is the same over 200 and 500 ps} -body {
    set short [char::analyse $spec 1.0 $capacitance_run [capacitance_waves] 200e-12 $sweep]
    set long [char::analyse $spec 1.0 $capacitance_run [capacitance_waves] 500e-12 $sweep]
    list [dict get $short rise_cap] [dict get $long rise_cap] [dict get $short fall_cap] [dict get $long fall_cap]
} -match atto -result {2e-15 2e-15 3e-15 3e-15}

test pin-cap-no-sweep {a capacitance run without its DC sweep fails} -body {
    char::analyse $spec 1.0 $capacitance_run [capacitance_waves]
} -returnCodes error -match glob -result {no DC sweep of al*}

test without-dc-clamped {pin voltages just outside the sweep take its end values} -body {
    char::without_dc {-0.01 0.5 1.01} {0 1e-6 2e-5} {0 1} {0 1e-5}
} -match atto -result {0 -4e-6 1e-5}

test analyse-op-run {an operating point has no waveforms to measure} -body {
    char::analyse $spec 1.0 [dict create kind leakage state {CLKB 1}] [capacitance_waves]
} -returnCodes error -match glob -result {no transient to measure*}

# Arc lists

test arcs-four-leakage {four leakage states where three are required fail} -body {
    char::read_arcs $cases/char_arcs_four_leakage.arcs
} -returnCodes error -match glob -result {*leakage needs exactly three states}

test arcs-no-clock {an arc list without its clock fails} -body {
    char::read_arcs $cases/char_arcs_no_clock.arcs
} -returnCodes error -match glob -result {*: no clock}

test arcs-no-inputs {an arc list without its inputs fails} -body {
    char::read_arcs $cases/char_arcs_no_inputs.arcs
} -returnCodes error -match glob -result {*: no inputs}

test arcs-no-clockarc {an arc list without a clock arc fails} -body {
    char::read_arcs $cases/char_arcs_no_clockarc.arcs
} -returnCodes error -match glob -result {*: no clockarc}

test arcs-odd-state {a state of odd length fails} -body {
    char::read_arcs $cases/char_arcs_odd_state.arcs
} -returnCodes error -match glob -result {*is not pin and level pairs}

test arcs-overlap-evaluate {an overlap state that evaluates fails} -body {
    char::read_arcs $cases/char_arcs_overlap_evaluate.arcs
} -returnCodes error -match glob -result {*overlap state 'CLKB 0 AH 0 AL 1 BH 0 BL 0' does not precharge}

test arcs-leakage-no-clock {a leakage state without a clock level fails} -body {
    char::read_arcs $cases/char_arcs_leakage_no_clock.arcs
} -returnCodes error -match glob -result {*does not give the clock CLKB a level}

test arcs-pair-output {a pair that names an output fails} -body {
    char::read_arcs $cases/char_arcs_pair_output.arcs
} -returnCodes error -match glob -result {*pair pin QH is no input}

test arcs-and2-overlap {sdl_and2_1 lists two pairs and five overlap states} -body {
    set spec_and2 [char::read_arcs $root/cells/sdl_and2_1/sdl_and2_1.arcs]
    list [dict get $spec_and2 pairs] [llength [dict get $spec_and2 overlap]] [llength [dict get $spec_and2 leakage]]
} -result {{{AH AL} {BH BL}} 5 3}

# Pair states and the overlap floor

test pair-states {two pairs give eight precharge states, all empty left out} -body {
    set states [char::pair_states [dict create clock CLKB precharge 1 pairs {{AH AL} {BH BL}}]]
    list [llength $states] [lindex $states 0] [lindex $states end]
} -result {8 {CLKB 1 AH 0 AL 0 BH 1 BL 0} {CLKB 1 AH 0 AL 1 BH 0 BL 1}}

test holds-state {a list holds a state in another order, and not one that differs} -body {
    list [char::holds_state {{CLKB 1 AH 0} {CLKB 0 AH 1}} {AH 1 CLKB 0}] [char::holds_state {{CLKB 1 AH 0}} {CLKB 1 AH 1}] \
        [char::holds_state {} {CLKB 1}]
} -result {1 0 0}

test same-state-order {states match whatever their order, and differ by one level} -body {
    list [char::same_state {CLKB 1 AH 0} {AH 0 CLKB 1}] [char::same_state {CLKB 1 AH 0} {CLKB 1 AH 1}] \
        [char::same_state {CLKB 1} {CLKB 1 AH 0}]
} -result {1 0 0}

test overlap-floor-under {an overlap state just under 1 uA fails} -body {
    char::check_overlap {kind overlap state {CLKB 1 AL 1}} {power 1e-6 current 0.99e-6} {}
} -returnCodes error -match glob -result {overlap state 'CLKB 1 AL 1' draws only*}

test overlap-floor-over {an overlap state just over 1 uA passes} -body {
    char::check_overlap {kind overlap state {CLKB 1 AL 1}} {power 1e-6 current 1.01e-6} {}
} -result {}

test overlap-unlisted {a scanned state just over 1 uA fails as an unlisted overlap state} -body {
    char::check_overlap {kind scan state {CLKB 1 BH 1}} {power 1e-6 current 1.01e-6} {}
} -returnCodes error -match glob -result {*list it as overlap}

test overlap-sinking {a scanned state whose high pins sink just over 1 uA fails too} -body {
    char::check_overlap {kind scan state {CLKB 0 AH 1}} {power 1e-6 current -1.01e-6} {}
} -returnCodes error -match glob -result {*list it as overlap}

test overlap-leakage-under {a leakage state just under 1 uA passes} -body {
    char::check_overlap {kind leakage state {CLKB 0 AH 1}} {power 1e-6 current -0.99e-6} {}
} -result {}

# Operating points in the ngspice log

test op-read {an operating point line gives power, drive, VDD power and clock current} -body {
    char::read_op "x\nop 2 1.8E-10 1.7E-11 1.6E-10 -2E-12\n" 2
} -result {power 1.8E-10 current 1.7E-11 vdd_power 1.6E-10 clock_current -2E-12}

test op-missing {a missing leakage line fails} -body {
    char::read_op [views::slurp $cases/char_log_no_op.txt] 1
} -returnCodes error -match glob -result {run 1: no operating point*}

test op-garbled {a leakage line without a number fails} -body {
    char::read_op [views::slurp $cases/char_log_garbled_op.txt] 1
} -returnCodes error -match glob -result {run 1: garbled operating point 'nan'*}

# Overlap table

test overlap-table-round-trip {the written overlap table reads back} -body {
    set result [dict create cell sdl_and2_1 corner typ_1p20V_25C vdd 1.2 runs [list \
        [dict create kind leakage state {CLKB 1 AH 0 AL 0} measured {power 1e-10 current 0}] \
        [dict create kind overlap state {CLKB 1 AH 0 AL 1} measured {power 7.3e-5 current 6.1e-5}] \
        [dict create kind capacitance pin AL state {CLKB 1 AH 0} measured {rise_cap 2e-15 fall_cap 2e-15 dc_current 6.1e-5}] \
        [dict create kind capacitance pin AH state {CLKB 1 AL 0} measured {rise_cap 3e-15 fall_cap 3e-15 dc_current 4e-11}]]]
    char::write_overlap $scratch/overlap.tcl $result
    set table [char::read_overlap $scratch/overlap.tcl]
    list [dict get $table overlap] [dict get $table dcpin] [string range [views::slurp $scratch/overlap.tcl] 0 10]
} -result {{{CLKB 1 AH 0 AL 1} {6.1e-05 0.073}} {AL {{CLKB 1 AH 0} 6.1e-05}} {# Generated}}

test overlap-table-good {a table of two states and one DC pin reads} -body {
    set table [char::read_overlap $cases/char_overlap_good.tcl]
    list [dict size [dict get $table overlap]] [dict get $table dcpin AL] [dict get $table vdd]
} -result {2 {{CLKB 1 AH 0 BH 0 BL 0} 6.1e-05} 1.2}

test overlap-table-missing {a missing overlap table fails} -body {
    char::read_overlap $cases/char_no_such_overlap.tcl
} -returnCodes error -match glob -result {missing overlap table*}

test overlap-table-garbled {a current that is no number fails} -body {
    char::read_overlap $cases/char_overlap_garbled.tcl
} -returnCodes error -match glob -result {garbled overlap table*garbled number '6.1e-5uA'*}

test overlap-table-no-cell {a table without its cell fails} -body {
    char::read_overlap $cases/char_overlap_no_cell.tcl
} -returnCodes error -match glob -result {garbled overlap table*no cell}

# Waveform files

test wrdata-garbled-value {a garbled waveform value fails} -body {
    measure::read_wrdata $cases/char_wrdata_garbled_value.txt
} -returnCodes error -match glob -result {garbled value '1.2000000O+00'*}

test wrdata-nan {a value that ngspice printed as nan fails} -body {
    measure::read_wrdata $cases/char_wrdata_nan.txt
} -returnCodes error -match glob -result {garbled value 'nan'*}

test finite-numbers {NaN and Inf are no finite numbers} -body {
    lmap value {1e-10 -0.5 nan Inf 1.2.3} {measure::finite $value}
} -result {1 1 0 0 0}

test wrdata-one-point {a waveform of one point fails} -body {
    measure::read_wrdata $cases/char_wrdata_one_point.txt
} -returnCodes error -match glob -result {*holds fewer than two points}

test wrdata-sweep {a DC sweep reads with its own scale, and not as a transient} -body {
    set waves [measure::read_wrdata $cases/char_sweep_good.txt v-sweep]
    list [dict get $waves i(v_al)] [catch {measure::read_wrdata $cases/char_sweep_good.txt} message] \
        [string match {garbled waveform header*} $message]
} -result {{0.00000000e+00 -6.00000000e-06 -1.20000000e-05} 1 1}

# Liberty cell group

# Give the scratch root the abstract that the Liberty writer takes the area from
file mkdir $scratch/build/lef
file copy -force $root/cells/sdl_and2_1/sdl_and2_1.lef $scratch/build/lef/

# A result of one output on the 5 by 5 grid: evaluate delays 10 ps + 10 ps a slew step +
# 1 ps a load step, precharge delays 100 ps more, evaluate energy 3 fJ, precharge 1 fJ;
# clock capacitance 2 fF and 4 fF on alternate runs
proc cell_result {eval_dir {odd_dir ""} {input_dirs {}}} {
    set pre_dir [expr {$eval_dir eq "rise" ? "fall" : "rise"}]
    set spec [dict create clock CLKB precharge 1 inputs AH outputs QH functions {QH {!CLKB & AH}} \
        clock_arcs {QH {{AH 1}}} input_arcs {} capacitance {AH {CLKB 1}} \
        leakage {{CLKB 1 AH 0} {CLKB 0 AH 1} {CLKB 0 AH 0}} overlap {{CLKB 1 AH 1}} pairs {}]
    set runs {}
    foreach state [dict get $spec leakage] power {2e-11 6e-11 1e-11} {
        lappend runs [dict create kind leakage state $state measured [dict create power $power current 0]]
    }
    lappend runs [dict create kind overlap state {CLKB 1 AH 1} measured {power 7e-5 current 5.8e-5}]
    lappend runs [dict create kind capacitance pin AH state {CLKB 1} measured {rise_cap 1e-15 fall_cap 3e-15 dc_current 0}]
    set index 0
    foreach slew $char::clock_slews si {0 1 2 3 4} {
        foreach load $char::clock_loads li {0 1 2 3 4} {
            set dir [expr {$index == 7 && $odd_dir ne "" ? $odd_dir : $eval_dir}]
            set edges [dict create eval_dir $dir eval_delay [expr {(10 + 10 * $si + $li) * 1e-12}] eval_slew 30e-12 eval_energy 3e-15 \
                pre_dir $pre_dir pre_delay [expr {(110 + 10 * $si + $li) * 1e-12}] pre_slew 20e-12 pre_energy 1e-15]
            lappend runs [dict create kind clock state {AH 1} slew $slew load $load \
                measured [dict create QH $edges clock_cap [expr {$index % 2 ? 4e-15 : 2e-15}]]]
            incr index
        }
    }
    if {[llength $input_dirs]} {
        dict set spec input_arcs {AH QH} {{CLKB 0}}
        set index 0
        foreach slew $char::input_slews {
            foreach load $char::input_loads {
                set dir [lindex $input_dirs [expr {$index == 4 ? 1 : 0}]]
                lappend runs [dict create kind input input AH output QH slew $slew load $load \
                    measured [dict create direction $dir delay 60e-12 slew 45e-12 energy 2e-15]]
                incr index
            }
        }
    }
    dict create cell sdl_and2_1 corner typ_1p20V_25C vdd 1.2 spec $spec runs $runs
}

# First row of a Liberty table group
proc first_row {text group} {
    set pattern [string map [list GROUP $group] {GROUP \(energy_5x5\) \{[^\}]*values \( \\\s+"([^"]*)"}]
    if {![regexp $pattern $text -> row]} {
        return "no $group"
    }
    return $row
}

test liberty-power-eval-rise {an output rising at the evaluate edge takes rise_power from it} -body {
    set text [lindex [liberty::cell $scratch [cell_result rise]] 0]
    list [first_row $text rise_power] [first_row $text fall_power] [regexp {timing_sense : negative_unate} $text]
} -result {{0.003, 0.003, 0.003, 0.003, 0.003} {0.001, 0.001, 0.001, 0.001, 0.001} 1}

test liberty-power-eval-fall {an output falling at the evaluate edge takes fall_power from it} -body {
    set text [lindex [liberty::cell $scratch [cell_result fall]] 0]
    list [first_row $text rise_power] [first_row $text fall_power] [regexp {timing_sense : positive_unate} $text]
} -result {{0.001, 0.001, 0.001, 0.001, 0.001} {0.003, 0.003, 0.003, 0.003, 0.003} 1}

test liberty-clock-both-ways {an output that moves both ways at the evaluate edge fails} -body {
    liberty::cell $scratch [cell_result rise fall]
} -returnCodes error -match glob -result {sdl_and2_1: QH moves both ways at the evaluate edge (fall rise)}

test liberty-input-both-ways {an output that moves both ways as an input rises fails} -body {
    liberty::cell $scratch [cell_result rise "" {fall rise}]
} -returnCodes error -match glob -result {sdl_and2_1: QH moves both ways as AH rises (fall rise)}

test liberty-leakage-mean {cell_leakage_power is the mean of the leakage states, the overlap state left out} -body {
    set text [lindex [liberty::cell $scratch [cell_result rise]] 0]
    regexp {cell_leakage_power : ([^;]*);} $text -> mean
    regexp {when : "CLKB & AH";\s+value : ([^;]*);} $text -> overlap
    list [regexp -all {leakage_power \(\)} $text] $mean $overlap
} -result {4 30 7e+07}

test liberty-overlap-worst {an overlap state takes the highest power of the scanned states that hold it} -body {
    set result [cell_result rise]
    set values {}
    foreach order {{9e-5 5e-5} {5e-5 9e-5}} {
        set runs [dict get $result runs]
        foreach power $order {
            lappend runs [dict create kind scan state {CLKB 1 AH 1} measured [dict create power $power current 6e-5]]
        }
        lappend runs [dict create kind scan state {CLKB 1 AH 0} measured {power 2e-4 current 0}]
        set text [lindex [liberty::cell $scratch [dict replace $result runs $runs]] 0]
        regexp {when : "CLKB & AH";\s+value : ([^;]*);} $text -> overlap
        lappend values $overlap
    }
    set values
} -result {9e+07 9e+07}

test liberty-overlap-own {an overlap state that draws more than every scanned state keeps its own power} -body {
    set result [cell_result rise]
    set runs [dict get $result runs]
    lappend runs [dict create kind scan state {CLKB 1 AH 1} measured {power 3e-5 current 2e-5}]
    set text [lindex [liberty::cell $scratch [dict replace $result runs $runs]] 0]
    regexp {when : "CLKB & AH";\s+value : ([^;]*);} $text -> overlap
    set overlap
} -result 7e+07

test liberty-steady-cycle {with steady_cycle the evaluate delays come from the clocked cycle, though slower cold runs exist} -body {
    set values {}
    foreach steady {0 1} {
        set result [cell_result rise]
        if {$steady} {dict set result spec steady_cycle 1}
        set runs [dict get $result runs]
        foreach slew $char::clock_slews {
            foreach load $char::clock_loads {
                lappend runs [dict create kind cold state {AH 1} slew $slew load $load \
                    measured {QH {eval_dir rise eval_delay 900e-12 eval_slew 30e-12}}]
            }
        }
        set text [lindex [liberty::cell $scratch [dict replace $result runs $runs]] 0]
        regexp {cell_rise \(delay_5x5\) \{[^\}]*values \( \\\s+"([^",]*),} $text -> first
        lappend values $first
    }
    set values
} -result {0.9 0.01}

test liberty-max-load {a cell with max_load writes its shorter load grid and that max_capacitance} -body {
    set result [cell_result rise]
    dict set result spec clock_loads [lrange $char::clock_loads 0 3]
    set text [lindex [liberty::cell $scratch $result] 0]
    regexp {max_capacitance : ([^;]*);} $text -> limit
    regexp {cell_rise \(delay_5x4\) \{\s+index_1 \([^)]*\);\s+index_2 \("([^"]*)"\)} $text -> loads
    list $limit $loads [regexp -all {\(energy_5x4\)} $text] [regexp -all {_5x5\)} $text]
} -result {0.02 {0.001, 0.003, 0.008, 0.02} 2 0}

test liberty-max-load-templates {the header holds the full grid and every shorter grid that its cells use, once} -body {
    set grids [list [lrange $char::clock_loads 0 3] $char::clock_loads [lrange $char::clock_loads 0 2]]
    set text [liberty::header typ_1p20V_25C [dict create process tt vdd 1.2 temp 25] $grids]
    set plain [liberty::header typ_1p20V_25C [dict create process tt vdd 1.2 temp 25]]
    list [lmap size {5x2 5x3 5x4 5x5 3x3} {regexp -all "lu_table_template \\(delay_$size\\)" $text}] \
        [lmap size {5x4 5x5} {regexp -all "lu_table_template \\(delay_$size\\)" $plain}]
} -result {{0 1 1 1 1} {0 1}}

test arcs-max-load {max_load keeps the grid's loads up to it} -body {
    set spec [char::read_arcs $cases/char_arcs_max_load.arcs]
    list [char::clock_loads $spec] [char::clock_loads [dict remove $spec clock_loads]]
} -result [list {0.001 0.003 0.008 0.02} $char::clock_loads]

foreach {name pattern} {
    twice {*max_load given twice}
    off_grid {*max_load: '0.021' is not a load of the clock-arc grid past its first*}
    first {*max_load: '0.001' is not a load of the clock-arc grid past its first*}
    garbled {*max_load: '20fF' is not a load of the clock-arc grid past its first*}
} {
    test arcs-max-load-$name "a max_load case ($name) fails" -body {
        char::read_arcs $cases/char_arcs_max_load_$name.arcs
    } -returnCodes error -match glob -result $pattern
}

test liberty-capacitance {the clock pin takes the mean over its runs, an input the mean of rise and fall} -body {
    set text [lindex [liberty::cell $scratch [cell_result rise]] 0]
    regexp {pin \(CLKB\) \{[^\}]*capacitance : ([0-9.]+)} $text -> clock
    regexp {pin \(AH\) \{[^\}]*capacitance : ([0-9.]+);\s+rise_capacitance : ([0-9.]+);\s+fall_capacitance : ([0-9.]+)} $text -> mean rise fall
    list $clock $mean $rise $fall
} -result {0.00296 0.00200 0.00100 0.00300}

test liberty-no-dc-current {a capacitance run without its DC current fails} -body {
    set result [cell_result rise]
    set runs [lmap run [dict get $result runs] {
        expr {[dict get $run kind] eq "capacitance" ? [dict set run measured {rise_cap 1e-15 fall_cap 3e-15}] : $run}
    }]
    liberty::cell $scratch [dict replace $result runs $runs]
} -returnCodes error -match glob -result {*capacitance run of AH has no DC current*}

test liberty-dc-pin-note {a pin that draws DC current is named above its cell} -body {
    set result [cell_result rise]
    set runs [lmap run [dict get $result runs] {
        expr {[dict get $run kind] eq "capacitance" ? [dict set run measured {rise_cap 1e-15 fall_cap 3e-15 dc_current 6.1e-5}] : $run}
    }]
    lindex [split [lindex [liberty::cell $scratch [dict replace $result runs $runs]] 0] \n] 0
} -result {  /* AH draws 61 uA DC when high with CLKB; its capacitance leaves that current out. */}

# Setup and hold over named side states

# Eight searches of AH, one at each kind and grid point
proc sides_constraints {} {
    set searches {}
    foreach kind {setup hold} {
        foreach clock_slew {0.05 0.2} {
            foreach data_slew {0.05 0.2} {
                lappend searches [dict create kind $kind pin AH state {AH 1 AL 0 BH 1 BL 0} value -1e-11 \
                    bound knee clock_slew $clock_slew data_slew $data_slew]
            }
        }
    }
    dict create cell sdl_and2_1 clock_slews {0.05 0.2} data_slews {0.05 0.2} searches $searches
}

test liberty-sides-note {a cell whose arc list names side states says so above the cell, and only then} -body {
    set result [cell_result rise]
    dict set result spec pairs {{AH AL}}
    set plain [lindex [liberty::cell $scratch $result [sides_constraints]] 0]
    dict set result spec sides AH {{BH 1 BL 0}}
    set named [lindex [liberty::cell $scratch $result [sides_constraints]] 0]
    list [regexp {Setup and hold of AH are the worst over the side states} $named] [regexp {side states} $plain] \
        [regexp {setup_falling} $named]
} -result {1 0 1}

# Conditional clock arcs

test conditional-read {the arc list flags a cell whose clock arcs hold in their own state} -body {
    list [dict exists [char::read_arcs $cases/char_arcs_conditional.arcs] conditional] \
        [dict exists [char::read_arcs $cases/char_arcs_sides.arcs] conditional]
} -result {1 0}

test conditional-two-states {a conditional clock arc with two states fails} -body {
    char::read_arcs $cases/char_arcs_conditional_two_states.arcs
} -returnCodes error -match glob -result {*a conditional cell's clockarc of QH names 2 states, not one}

test conditional-argument {a conditional command with an argument fails} -body {
    char::read_arcs $cases/char_arcs_conditional_argument.arcs
} -returnCodes error -match glob -result {*usage: conditional}

test conditional-liberty {a conditional cell's clock arc and its energy carry its state as when, and only then} -body {
    set result [cell_result rise]
    set plain [lindex [liberty::cell $scratch $result] 0]
    dict set result spec conditional 1
    set named [lindex [liberty::cell $scratch $result] 0]
    list [regexp -all {when : "AH";} $named] [regexp -all {when : "AH";} $plain] \
        [regexp {timing \(\) \{[^\}]*when : "AH";} $named] [regexp {internal_power \(\) \{\s+related_pin : "CLKB";\s+when : "AH";} $named]
} -result {2 0 1 1}

# Specify entry

# the specify point is the second slew and second load: 10 + 10 + 1 = 21 ps evaluating, 121 ps precharging
test specify-entry-eval-rise {the specify pair is (rise, fall) from the second slew and load} -body {
    lindex [liberty::cell $scratch [cell_result rise]] 1
} -result {{CLKB QH 0.0210 0.1210}}

test specify-entry-eval-fall {an output falling at the evaluate edge takes its rise from the precharge edge} -body {
    lindex [liberty::cell $scratch [cell_result fall]] 1
} -result {{CLKB QH 0.1210 0.0210}}

test specify-write-order {write_specify writes each path as (rise, fall) between the markers} -setup {
    file mkdir $scratch/cells/sdl_and2_1
    set out [open $scratch/cells/sdl_and2_1/sdl_and2_1.v w]
    puts $out "module sdl_and2_1 (input CLKB, output QH);\n    // specify: generated by char/liberty.tcl\n    // end of generated specify\nendmodule"
    close $out
} -body {
    liberty::write_specify $scratch sdl_and2_1 [lindex [liberty::cell $scratch [cell_result rise]] 1] "slew 0.05 ns"
    regexp -inline {\(CLKB => QH\) = \([^)]*\);} [views::slurp $scratch/build/verilog/sdl_and2_1.v]
} -result {{(CLKB => QH) = (0.0210, 0.1210);}}

test specify-no-markers {a model without the generated markers fails} -setup {
    set out [open $scratch/cells/sdl_and2_1/sdl_and2_1.v w]
    puts $out "module sdl_and2_1 (input CLKB, output QH);\nendmodule"
    close $out
} -body {
    liberty::write_specify $scratch sdl_and2_1 {{CLKB QH 0.0210 0.1210}} "slew 0.05 ns"
} -returnCodes error -match glob -result {*has no generated specify markers}

cd $root
removeDirectory char_units
cleanupTests
