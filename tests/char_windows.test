# Energy and pin capacitance over two windows of real decks
source [file join [file dirname [info script]] common.tcl]
source $root/char/characterise.tcl

set scratch [makeDirectory char_windows]

# Run the chosen transients of a cell and every operating point at the typical corner on a
# test copy of its extracted netlist; returns the spec and a list of {run waves sweep}, each
# run with the standing figures of its edges
proc run_some {cell netlist pick} {
    global root scratch
    set corner [dict get [char::corners $root/signoff/sdl.limits.toml] typ_1p20V_25C]
    set spec [char::read_arcs $root/cells/$cell/$cell.arcs]
    set runs [lmap run [char::plan_runs $spec 1.2] {
        expr {[char::is_op $run] || [apply $pick $run] ? $run : [continue]}
    }]
    puts "running ngspice on [llength $runs] runs of $cell"
    set folder $scratch/$cell
    set log [spice::run $folder [char::deck $cell $corner $spec $netlist [char::netlist_ports $netlist $cell] $runs]]
    set measured {}
    set index 0
    foreach run [char::measure_all $spec 1.2 $runs $log $folder] {
        if {![char::is_op $run]} {
            set sweep {}
            if {[dict get $run kind] eq "capacitance"} {
                set sweep [measure::read_wrdata $folder/sweep$index.txt v-sweep]
            }
            lappend measured [list $run [measure::read_wrdata $folder/run$index.txt] $sweep]
        }
        incr index
    }
    return [list $spec $measured]
}

# The first run of a kind, analysed over two windows
proc two_windows {data kind short long} {
    lassign $data spec measured
    foreach entry $measured {
        lassign $entry run waves sweep
        if {[dict get $run kind] ne $kind} continue
        return [list [char::analyse $spec 1.2 $run $waves $short $sweep] [char::analyse $spec 1.2 $run $waves $long $sweep]]
    }
    error "no $kind run"
}

# Whether two energies agree within a bound in fJ, printing both
proc same_energy {name a b bound} {
    puts [format "%s: %.5f fJ and %.5f fJ" $name [expr {$a * 1e15}] [expr {$b * 1e15}]]
    return [expr {abs($a - $b) < $bound * 1e-15}]
}

# At the grid's first slew and load
proc first_point {run} {
    expr {abs([dict get $run slew] - 0.02) < 1e-9 && abs([dict get $run load] - 0.001) < 1e-9}
}

set cmpg [run_some sdl_cmpg_1 $cases/char_cmpg.spice {run {
    expr {[dict get $run kind] eq "clock" && [dict get $run state] eq {QH 1 QL 0} && [first_point $run]
        || [dict get $run kind] eq "input" && [dict get $run input] eq "QH" && [first_point $run]}
}}]
set and2 [run_some sdl_and2_1 $cases/char_and2.spice {run {
    expr {[dict get $run kind] eq "clock" && [dict get $run state] eq {AH 1 AL 0 BH 1 BL 0} && [first_point $run]
        || [dict get $run kind] eq "capacitance" && [dict get $run pin] eq "AL"}
}}]

# Where the cell settles after its edge, the two windows agree within 0.001 fJ. After a
# precharge edge a node of each cell creeps up below threshold for nanoseconds (vdd_v of
# sdl_and2_1 through X5 and X13, nf of sdl_cmpg_1 through X2), and VDD supplies some 70 nA
# at 1 ns and 30 nA at 2 ns, about 0.05 fJ between the windows. The bound of those edges is
# 0.1 fJ, which a standing current left in would pass only below 0.1 uA.

test cmpg-clock-windows {sdl_cmpg_1 clock-arc energies agree over 1.0 and 1.9 ns} -body {
    lassign [two_windows $cmpg clock 1.0e-9 1.9e-9] short long
    list [same_energy "CMP evaluate" [dict get $short CMP eval_energy] [dict get $long CMP eval_energy] 0.001] \
        [same_energy "CMP precharge" [dict get $short CMP pre_energy] [dict get $long CMP pre_energy] 0.1]
} -result {1 1}

test cmpg-input-windows {sdl_cmpg_1 input-arc energy agrees over 1.0 and 1.9 ns} -body {
    lassign [two_windows $cmpg input 1.0e-9 1.9e-9] short long
    same_energy "QH to CMP" [dict get $short energy] [dict get $long energy] 0.001
} -result 1

test and2-clock-windows {sdl_and2_1 clock-arc energies agree over 1.0 and 1.9 ns} -body {
    lassign [two_windows $and2 clock 1.0e-9 1.9e-9] short long
    list [same_energy "QH evaluate" [dict get $short QH eval_energy] [dict get $long QH eval_energy] 0.001] \
        [same_energy "QH precharge" [dict get $short QH pre_energy] [dict get $long QH pre_energy] 0.1]
} -result {1 1}

test and2-al-windows {AL's capacitance agrees within 1% over 183 and 500 ps, its 61 uA DC taken out} -body {
    lassign [two_windows $and2 capacitance 183e-12 500e-12] short long
    puts [format "AL rise %.4f and %.4f fF, fall %.4f and %.4f fF, DC %.2f uA" \
        [expr {[dict get $short rise_cap] * 1e15}] [expr {[dict get $long rise_cap] * 1e15}] \
        [expr {[dict get $short fall_cap] * 1e15}] [expr {[dict get $long fall_cap] * 1e15}] \
        [expr {[dict get $long dc_current] * 1e6}]]
    list [expr {abs([dict get $short rise_cap] / [dict get $long rise_cap] - 1) < 0.01}] \
        [expr {abs([dict get $short fall_cap] / [dict get $long fall_cap] - 1) < 0.01}] \
        [expr {[dict get $long dc_current] > 50e-6}]
} -result {1 1 1}

# the plain charge over swing, as the characteriser took it before, grows with the window
test and2-al-raw-charge {AL's charge with its DC current left in grows more than twofold from 183 to 500 ps} -body {
    lassign $and2 spec measured
    foreach entry $measured {
        lassign $entry run waves
        if {[dict get $run kind] ne "capacitance"} continue
        set times [dict get $waves time]
        set into [lmap i [dict get $waves i(v_al)] {expr {-$i}}]
        set rise [dict get $run rise]
        set short [measure::integrate $times $into [expr {$rise - 1e-12}] [expr {$rise + 183e-12}]]
        set long [measure::integrate $times $into [expr {$rise - 1e-12}] [expr {$rise + 500e-12}]]
        puts [format "AL raw charge over swing: %.2f fF and %.2f fF" [expr {$short / 1.2e-15}] [expr {$long / 1.2e-15}]]
        return [expr {$long / $short > 2}]
    }
    error "no capacitance run"
} -result 1

cd $root
removeDirectory char_windows
cleanupTests
