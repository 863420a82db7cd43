# Late arrivals before the evaluate edge
source [file join [file dirname [info script]] common.tcl]
source $root/char/characterise.tcl

# Count the arrival runs of a plan by their rail and clock-arc state
proc arrivals {spec} {
    set counts [dict create]
    foreach run [char::plan_runs $spec 1.2] {
        if {[dict get $run kind] ne "arrival"} continue
        dict incr counts [list [dict get $run input] [dict get $run state]]
    }
    return $counts
}

test arrival-named {only the named rails arrive late, each in the states where it is high} -body {
    arrivals [char::read_arcs $cases/char_arcs_arrival.arcs]
} -result {{AH {AH 1 AL 0 BH 1 BL 0}} 25 {BL {AH 0 AL 1 BH 0 BL 1}} 25}

test arrival-default {without arrival every high rail of every clock-arc state arrives late} -body {
    set spec [char::read_arcs $cases/char_arcs_arrival.arcs]
    dict size [arrivals [dict remove $spec arrival]]
} -result 4

test arrival-other-runs {naming arrivals leaves the clock, cold and operating point runs as they were} -body {
    set spec [char::read_arcs $cases/char_arcs_arrival.arcs]
    set named [lmap run [char::plan_runs $spec 1.2] {expr {[dict get $run kind] eq "arrival" ? [continue] : $run}}]
    set every [lmap run [char::plan_runs [dict remove $spec arrival] 1.2] {expr {[dict get $run kind] eq "arrival" ? [continue] : $run}}]
    expr {$named eq $every}
} -result 1

test arrival-two-pair-cells {sdl_and2_1 and sdl_xor2_1 name no arrivals and keep 200 arrival runs each} -body {
    lmap cell {sdl_and2_1 sdl_xor2_1} {
        set spec [char::read_arcs $root/cells/$cell/$cell.arcs]
        puts "planning the runs of $cell"
        list [dict exists $spec arrival] [tcl::mathop::+ {*}[dict values [arrivals $spec]]]
    }
} -result {{0 200} {0 200}}

test arrival-output {a rail that is no input fails} -body {
    char::read_arcs $cases/char_arcs_arrival_output.arcs
} -returnCodes error -match glob -result {*arrival rail QH is no input}

test arrival-never-high {a rail that is high in no clock-arc state fails} -body {
    char::read_arcs $cases/char_arcs_arrival_never_high.arcs
} -returnCodes error -match glob -result {*arrival rail AL is high in no clock-arc state}

test arrival-twice {arrival given twice fails} -body {
    char::read_arcs $cases/char_arcs_arrival_twice.arcs
} -returnCodes error -match glob -result {*arrival given twice}

test arrival-empty {arrival without a rail fails} -body {
    char::read_arcs $cases/char_arcs_arrival_empty.arcs
} -returnCodes error -match glob -result {*usage: arrival RAIL ...}

# Evaluate tables from the clocked cycle alone

test steady-runs {steady_cycle runs the clock arcs without cold starts or late rises} -body {
    set kinds [dict create]
    foreach run [char::plan_runs [char::read_arcs $cases/char_arcs_steady.arcs] 1.2] {
        dict incr kinds [dict get $run kind]
    }
    list [dict exists $kinds cold] [dict exists $kinds arrival] [dict get $kinds clock]
} -result {0 0 50}

test steady-same-clock-runs {steady_cycle leaves the clock runs as they were} -body {
    set steady [char::read_arcs $cases/char_arcs_steady.arcs]
    set plain [dict remove $steady steady_cycle]
    expr {[lmap run [char::plan_runs $steady 1.2] {expr {[dict get $run kind] eq "clock" ? $run : [continue]}}] eq
          [lmap run [char::plan_runs $plain 1.2] {expr {[dict get $run kind] eq "clock" ? $run : [continue]}}]}
} -result 1

test steady-with-arrival {steady_cycle beside arrival rails fails} -body {
    char::read_arcs $cases/char_arcs_steady_arrival.arcs
} -returnCodes error -match glob -result {*steady_cycle runs no late rise, so it takes no arrival rails}

test steady-argument {steady_cycle with an argument fails} -body {
    char::read_arcs $cases/char_arcs_steady_argument.arcs
} -returnCodes error -match glob -result {*usage: steady_cycle}

cleanupTests
