# Characteriser measurements, inputs and failures
source [file join [file dirname [info script]] common.tcl]
source $root/char/characterise.tcl
source $root/char/liberty.tcl

set scratch [makeDirectory characterise]

# Match numbers to hand values within 1 fs
proc within_fs {expected actual} {
    if {[llength $expected] != [llength $actual]} {return 0}
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 1e-15} {return 0}
    }
    return 1
}
customMatch fs within_fs

# Measure delay and slew of one ramp file
proc ramp {name out_dir} {
    global cases
    set waves [measure::read_wrdata $cases/$name]
    set times [dict get $waves time]
    set in [dict get $waves v(in)]
    set out [dict get $waves v(out)]
    list [measure::delay $times $in rise $out $out_dir 1.2 0] [measure::slew $times $out $out_dir 1.2 0]
}

# Two side states at one grid point, slowest second
set quick [dict create kind clock slew 0.02 load 0.001 measured {QH {eval_delay 30e-12}}]
set slow [dict create kind clock slew 0.02 load 0.001 measured {QH {eval_delay 45e-12}}]

# Ramp measurements

# in crosses 0.6 V at 50 ps; out rises 0 to 1.2 V from 200 to 400 ps, so
# 50% at 300 ps (delay 250 ps), 20% at 240 ps and 80% at 360 ps (slew 120 ps)
test ramp-rise {delay and slew of a rising output match the hand values} -body {
    ramp wrdata_ramp_rise.txt rise
} -match fs -result {250e-12 120e-12}

# in crosses 0.6 V at 50 ps; out falls 1.2 to 0 V from 250 to 400 ps, so
# 50% at 325 ps (delay 275 ps), 80% at 280 ps and 20% at 370 ps (slew 90 ps)
test ramp-fall {delay and slew of a falling output match the hand values} -body {
    ramp wrdata_ramp_fall.txt fall
} -match fs -result {275e-12 90e-12}

test ramp-swapped {a falling output measured as rising fails} -body {
    ramp wrdata_ramp_fall.txt rise
} -returnCodes error -match glob -result {no rise crossing*}

# Integrals

test integrate-constant {2 over 0.5 to 2.5 integrates to 4} -body {
    list [measure::integrate {0 1 2 3} {2 2 2 2} 0.5 2.5] [measure::mean {0 1 2 3} {2 2 2 2} 0.5 2.5]
} -match fs -result {4 2}

# the unit triangle has area 1; its middle half loses two corners of 0.125 each
test integrate-triangle {a triangle of height 1 and base 2, whole and middle half} -body {
    list [measure::integrate {0 1 2} {0 1 0} 0 2] [measure::integrate {0 1 2} {0 1 0} 0.5 1.5]
} -match fs -result {1 0.75}

# Worst side state

test worst-order {the larger value wins in either order} -body {
    list [measure::worst {1 2}] [measure::worst {2 1}]
} -result {2 2}

test table-order {a table point takes the slower side state in either order} -body {
    set pick {liberty::field QH eval delay}
    list [liberty::table [list $quick $slow] clock 0.02 0.001 $pick] \
        [liberty::table [list $slow $quick] clock 0.02 0.001 $pick]
} -result {45e-12 45e-12}

test table-gap {a grid point with no run fails} -body {
    liberty::table [list $quick $slow] clock 0.02 {0.001 0.003} {liberty::field QH eval delay}
} -returnCodes error -match glob -result {no clock run at slew 0.02 and load 0.003}

test worst-empty {an empty list fails} -body {
    measure::worst {}
} -returnCodes error -match glob -result {no values*}

test worst-garbled {a value that is no number fails} -body {
    measure::worst {1 fast 2}
} -returnCodes error -match glob -result {garbled value to compare: fast}

# Limits

test cross-unreached {a level just above the peak is never crossed} -body {
    measure::cross {0 1 2} {0 0.6 0.6} 0.61 rise
} -returnCodes error -match glob -result {no rise crossing of 0.61*}

test cross-before-start {a crossing just before the start time is not taken} -body {
    measure::cross {0 1 2} {0 1.2 1.2} 0.6 rise 0.51
} -returnCodes error -match glob -result {no rise crossing*}

test integrate-edge {a window ending on the last point is accepted} -body {
    measure::integrate {0 1 2 3} {2 2 2 2} 1 3
} -match fs -result 4

test integrate-outside {a window 1 ps past the last point fails} -body {
    measure::integrate {0 1 2 3} {2 2 2 2} 1 3.000000000001
} -returnCodes error -match glob -result {*lies outside the waveform}

test integrate-empty {a window of no length fails} -body {
    measure::integrate {0 1 2 3} {2 2 2 2} 2 2
} -returnCodes error -match glob -result {empty window*}

test arcs-two-leakage {two leakage states fail} -body {
    char::read_arcs $cases/arcs_two_leakage.arcs
} -returnCodes error -match glob -result {*leakage needs exactly three states}

test arcs-level-two {a pin held at level 2 fails} -body {
    char::read_arcs $cases/arcs_level_two.arcs
} -returnCodes error -match glob -result {*gives AH the level 2}

test arcs-real {the sdl_and2_1 arc list reads} -body {
    set spec [char::read_arcs $root/cells/sdl_and2_1/sdl_and2_1.arcs]
    list [dict get $spec clock] [llength [dict get $spec leakage]] [dict keys [dict get $spec clock_arcs]]
} -result {CLKB 3 {QH QL}}

# Missing and garbled inputs

test wrdata-missing {a missing waveform file fails} -body {
    measure::read_wrdata $cases/no_such.txt
} -returnCodes error -match glob -result {missing waveform file*}

test wrdata-header {a header without time fails} -body {
    measure::read_wrdata $cases/wrdata_garbled_header.txt
} -returnCodes error -match glob -result {garbled waveform header*}

test wrdata-columns {a line short of a column fails} -body {
    measure::read_wrdata $cases/wrdata_short_line.txt
} -returnCodes error -match glob -result {garbled waveform line*}

test ports-missing {a missing netlist fails} -body {
    char::netlist_ports $cases/no_such.spice sdl_and2_1
} -returnCodes error -match glob -result {missing netlist*}

test ports-other-cell {a netlist without the cell's subcircuit fails} -body {
    char::netlist_ports $cases/netlist_other_cell.spice sdl_and2_1
} -returnCodes error -match glob -result {garbled netlist:*no .subckt sdl_and2_1}

test ports-good {the ports come in subcircuit order} -body {
    char::netlist_ports $cases/netlist_bad_model.spice sdl_and2_1
} -result {AH AL BH BL CLKB QH QL VDD VSS}

test corners-no-vdd {a corner without vdd fails} -body {
    char::corners $cases/corners_no_vdd.toml
} -returnCodes error -match glob -result {*a corner has no vdd}

test corners-real {the limits file gives both corners} -body {
    set corners [char::corners $root/signoff/sdl.limits.toml]
    list [dict keys $corners] [dict get $corners slow_1p08V_125C vdd]
} -result {{typ_1p20V_25C slow_1p08V_125C} 1.08}

test result-missing {a missing result fails} -body {
    liberty::read_result $cases/no_such_result.tcl
} -returnCodes error -match glob -result {missing characterisation result*}

test result-garbled {a result cut short fails} -body {
    liberty::read_result $cases/result_garbled.tcl
} -returnCodes error -match glob -result {garbled characterisation result*}

# Whole characteriser

# Give the scratch root its own limits file, so liberty::write sees only scratch results
file mkdir $scratch/signoff
file copy -force $root/signoff/sdl.limits.toml $scratch/signoff/
set folder $scratch/build/char/sdl_and2_1/typ_1p20V_25C
set lib $scratch/lib/sdl_typ_1p20V_25C.lib

test run-missing-netlist {a missing netlist stops the run before ngspice} -body {
    set status [catch {char::characterise $root sdl_and2_1 typ_1p20V_25C $cases/no_such.spice $folder} message]
    list $status [string match {missing netlist*} $message] [file exists $folder/deck.sp]
} -result {1 1 0}

test run-bad-model {ngspice failing on the netlist stops the run} -body {
    puts "running ngspice on netlist_bad_model.spice"
    set status [catch {char::characterise $root sdl_and2_1 typ_1p20V_25C $cases/netlist_bad_model.spice $folder} message]
    list $status [string match {ngspice failed for sdl_and2_1*} $message] [file exists $folder/result.tcl]
} -result {1 1 0}

test write-no-result {Liberty is not written without a result} -body {
    set status [catch {liberty::write $scratch typ_1p20V_25C sdl_and2_1 $lib} message]
    list $status [string match {missing characterisation result*} $message] [file exists $lib]
} -result {1 1 0}

# Input arcs

# Build a result of one clock arc and one input arc on the sdl_and2_1 footprint
proc input_arc_result {} {
    set spec [dict create clock CLKB precharge 1 inputs AH outputs QH functions {QH {!CLKB & AH}} \
        clock_arcs {QH {{AH 1}}} input_arcs {{AH QH} {{AH 0}}} capacitance {AH {CLKB 1}} \
        leakage {{CLKB 1 AH 0} {CLKB 0 AH 1} {CLKB 0 AH 0}} overlap {} pairs {}]
    set runs {}
    foreach state [dict get $spec leakage] {
        lappend runs [dict create kind leakage state $state measured {power 1e-11}]
    }
    lappend runs [dict create kind capacitance pin AH measured {rise_cap 1e-15 fall_cap 1e-15 dc_current 0}]
    set edges {eval_dir rise eval_delay 50e-12 eval_slew 40e-12 eval_energy 1e-15
        pre_dir fall pre_delay 30e-12 pre_slew 20e-12 pre_energy 1e-15}
    foreach slew $char::clock_slews {
        foreach load $char::clock_loads {
            lappend runs [dict create kind clock slew $slew load $load measured [dict create QH $edges clock_cap 2e-15]]
        }
    }
    foreach slew $char::input_slews {
        foreach load $char::input_loads {
            lappend runs [dict create kind input input AH output QH slew $slew load $load \
                measured {direction rise delay 60e-12 slew 45e-12 energy 2e-15}]
        }
    }
    dict create cell sdl_and2_1 corner typ_1p20V_25C vdd 1.2 spec $spec runs $runs
}

# Give the scratch root the cell's abstract, which the Liberty writer reads from build/lef
file mkdir $scratch/build/lef
file copy -force $root/cells/sdl_and2_1/sdl_and2_1.lef $scratch/build/lef/

test liberty-input-arc {a cell with an input arc gets its input timing group} -body {
    lindex [liberty::cell $scratch [input_arc_result]] 0
} -match glob -result {*related_pin : "AH";*cell_rise (delay_3x3)*}

cd $root
removeDirectory characterise
cleanupTests
