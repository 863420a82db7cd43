# Setup and hold: searches, Liberty groups, the bench and the OpenSTA demo
source [file join [file dirname [info script]] common.tcl]
source $root/char/liberty.tcl
source $root/bench/constraints.tcl
source $root/bench/constraints_check.tcl
set and2 [char::read_arcs $root/cells/sdl_and2_1/sdl_and2_1.arcs]
set xor2 [char::read_arcs $root/cells/sdl_xor2_1/sdl_xor2_1.arcs]

# A search as parse leaves it
proc found {kind pin state value {clock_slew 0.05} {data_slew 0.05} {bound knee}} {
    dict create kind $kind pin $pin state $state history dc value $value bound $bound \
        clock_slew $clock_slew data_slew $data_slew
}

# Rail that must stay low

test level-function {a Liberty function is evaluated in a state} -body {
    list [constraints::level {!CLKB & (AL | BL)} {CLKB 0 AL 0 BL 1}] \
        [constraints::level {!CLKB & AH & BH} {CLKB 0 AH 1 BH 0}]
} -result {1 0}

test level-garbled {a function naming a pin the state lacks fails} -body {
    constraints::level {!CLKB & AX} {CLKB 0 AH 1}
} -returnCodes error -match glob -result {cannot evaluate function*}

test low-rails-and2 {the rail that must stay low follows the side state} -body {
    list [constraints::low_rails $and2 {AH 1 AL 0 BH 1 BL 0}] [constraints::low_rails $and2 {AH 1 AL 0 BH 0 BL 1}] \
        [constraints::low_rails $and2 {AL 1 AH 0 BH 1 BL 0}]
} -result {QL QH QH}

test low-rails-xor2 {xor2 keeps QH low when both pairs are high} -body {
    list [constraints::low_rails $xor2 {AH 1 AL 0 BH 1 BL 0}] [constraints::low_rails $xor2 {AH 1 AL 0 BH 0 BL 1}]
} -result {QH QL}

test low-rails-none {a state with no output low fails} -body {
    constraints::low_rails [dict replace $and2 functions {QH {!CLKB} QL {!CLKB}}] {AH 1 AL 0 BH 1 BL 0}
} -returnCodes error -match glob -result {no output must stay low*}

test low-rails-mcc4 {mcc4 keeps one rail of each carry pair low} -body {
    set mcc4 [char::read_arcs $root/cells/sdl_mcc4_1/sdl_mcc4_1.arcs]
    constraints::low_rails $mcc4 {C0H 1 C0L 0 G0H 0 G0L 1 G1H 0 G1L 1 G2H 0 G2L 1 G3H 0 G3L 1
        P0H 1 P0L 0 P1H 1 P1L 0 P2H 1 P2L 0 P3H 1 P3L 0}
} -result {C1L C2L C3L C4L}

# Peak of the outputs that must stay low

test run-lines-one {one output that must stay low gives its own peak from the measured fall on} -body {
    constraints::run_lines {pin AH state {AH 1 AL 0} rails QL} 1.2 2e-9 1e-9
} -result {reset {tran 1p 2e-9 1e-9 10e-12} {let peak = vecmax(v(QL)) / 1.2}}

test run-lines-two {two outputs that must stay low give the higher peak} -body {
    lrange [constraints::run_lines {pin AH state {AH 1 AL 0} rails {C1L C2L}} 1.2 2e-9 1e-9] 2 end
} -result {{let peak = vecmax(v(C1L)) / 1.2} {let other = vecmax(v(C2L)) / 1.2} {if other > peak} {let peak = other} end}

test run-lines-none {a search with no output that must stay low fails} -body {
    constraints::run_lines {pin AH state {AH 1 AL 0} rails {}} 1.2 2e-9 1e-9
} -returnCodes error -result {AH in 'AH 1 AL 0' leaves no output low}

test searches-count {each rail, side state, kind and grid point is searched once} -body {
    set searches [constraints::searches $and2]
    list [llength $searches] [llength [lsort -unique [lmap s $searches {dict get $s pin}]]]
} -result {64 4}

test searches-input-arcs {a cell whose rails may rise during evaluation has no searches} -body {
    constraints::searches [char::read_arcs $root/cells/sdl_cmpg_1/sdl_cmpg_1.arcs]
} -returnCodes error -result {the arc list has input arcs, so its pairs may rise during evaluation}

test searches-no-pairs {an arc list without pairs fails} -body {
    constraints::searches [dict replace $and2 pairs {}]
} -returnCodes error -result {no input pairs in the arc list}

# Side states named in the arc list

test sides-searched {a rail with named side states is searched in those alone} -body {
    set sides [char::read_arcs $cases/char_arcs_sides.arcs]
    set searches [constraints::searches $sides]
    set counts [dict create]
    foreach search $searches {dict incr counts [dict get $search pin]}
    list [llength $searches] [dict get $counts AH] [dict get $counts AL] \
        [lsort -unique [lmap s $searches {expr {[dict get $s pin] eq "AH" ? [dict get $s state] : [continue]}}]]
} -result {176 16 32 {{AH 1 AL 0 BH 0 BL 1 CH 1 CL 0} {AH 1 AL 0 BH 1 BL 0 CH 0 CL 1}}}

test sides-order {a side state named in another order is searched in the order of the pairs} -body {
    set sides [dict replace [char::read_arcs $cases/char_arcs_sides.arcs] sides {AH {{CL 1 CH 0 BL 0 BH 1}}}]
    lsort -unique [lmap s [constraints::searches $sides] {expr {[dict get $s pin] eq "AH" ? [dict get $s state] : [continue]}}]
} -result {{AH 1 AL 0 BH 1 BL 0 CH 0 CL 1}}

test point-searched {a cell with a constraint point is searched there alone, at each kind, rail and side state} -body {
    set searches [constraints::searches [char::read_arcs $cases/char_arcs_point.arcs]]
    list [llength $searches] [lsort -unique [lmap s $searches {list [dict get $s clock_slew] [dict get $s data_slew]}]]
} -result {44 {{0.05 0.2}}}

test point-library-grid {a cell without a constraint point takes the library's two by two grid} -body {
    list [constraints::grid $and2] [llength [constraints::searches [char::read_arcs $cases/char_arcs_sides.arcs]]]
} -result {{{0.05 0.2} {0.05 0.2}} 176}

test point-twice {a constraint point given twice fails} -body {
    char::read_arcs $cases/char_arcs_point_twice.arcs
} -returnCodes error -match glob -result {*constraint_point given twice}

test point-negative {a negative slew fails} -body {
    char::read_arcs $cases/char_arcs_point_negative.arcs
} -returnCodes error -match glob -result {*slew '-0.2' is no positive number of ns}

test point-zero {a zero slew, just past the least positive one, fails} -body {
    char::read_arcs $cases/char_arcs_point_zero.arcs
} -returnCodes error -match glob -result {*slew '0' is no positive number of ns}

test point-one-slew {a constraint point with one slew fails} -body {
    char::read_arcs $cases/char_arcs_point_one.arcs
} -returnCodes error -match glob -result {*usage: constraint_point CLOCK_SLEW RAIL_SLEW}

test point-liberty {a one-point cell writes one by one tables on its own slews} -body {
    set searches {}
    foreach kind {setup hold} {
        lappend searches [dict create kind $kind pin AH state {AH 1 AL 0 BH 1 BL 0} value -1e-11 \
            bound knee clock_slew 0.05 data_slew 0.2]
    }
    set constraints [dict create cell sdl_and2_1 clock_slews 0.05 data_slews 0.2 searches $searches]
    lassign [liberty::constraint_groups $constraints CLKB 1 AH] text checks
    list [regexp -all {constraint_1x1} $text] [regexp {index_1 \("0.2"\)} $text] [regexp {index_2 \("0.05"\)} $text] [llength $checks]
} -result {2 1 1 2}

test sides-two-pair-cells {sdl_and2_1 and sdl_xor2_1 name no side states} -body {
    list [dict exists $and2 sides] [dict exists $xor2 sides]
} -result {0 0}

test sides-unresolved {a side state with both rails of a pair high fails} -body {
    char::read_arcs $cases/char_arcs_sides_unresolved.arcs
} -returnCodes error -match glob -result {*sides of AH: state 'BH 1 BL 1 CH 1 CL 0' leaves the pair BH BL unresolved}

test sides-unnamed {a side state that does not name a rail of another pair fails} -body {
    char::read_arcs $cases/char_arcs_sides_unnamed.arcs
} -returnCodes error -match glob -result {*sides of AH: state 'BH 1 BL 0 CH 1' does not name CL}

test sides-own-pair {a side state that names the rail's own pair fails} -body {
    char::read_arcs $cases/char_arcs_sides_own_pair.arcs
} -returnCodes error -match glob -result {*names AL, which is no rail of another pair}

test sides-no-pair {side states of a pin that is no rail fail} -body {
    char::read_arcs $cases/char_arcs_sides_no_pair.arcs
} -returnCodes error -match glob -result {*sides of QH: QH is no rail of a pair}

test sides-twice {side states of one rail given twice fail} -body {
    char::read_arcs $cases/char_arcs_sides_twice.arcs
} -returnCodes error -match glob -result {*sides of AH given twice}

test sides-levels-unnamed {a side state that lost a rail after reading fails in the search too} -body {
    constraints::side_levels {{AH AL} {BH BL}} {AH AL} {BH 1}
} -returnCodes error -result {side state 'BH 1' does not name BL}

# Reading the log of a round

# A task of two candidates, and its first job over the whole setup window
proc two_task {} {
    set candidate [dict create kind setup pin AH state {AH 1 AL 0 BH 1 BL 0} rails QL clock_slew 0.05 data_slew 0.05]
    dict create kind setup pin AH clock_slew 0.05 data_slew 0.05 candidates [list \
        [dict merge $candidate {history {name dc}}] [dict merge $candidate {history {name cold}}] \
        [dict merge $candidate {history {name after_AH_BH previous {AH 1 AL 0 BH 1 BL 0}}}]]
}

test parse-jobs {each job's ends, knee and checks are read} -body {
    set jobs [list [dict create checks {1 2}] [dict create checks {0}]]
    set log [views::slurp $cases/constraints_jobs_log.txt]
    lmap job $jobs index {0 1} {
        set outcome [constraints::parse_job $log $index $job]
        list [dict get $outcome unsafe_peak] [dict get $outcome lo] [dict get $outcome checks]
    }
} -result {{0.492 -1.5625e-11 {1 0.0981 2 0.1312}} {0.1 3e-10 {0 0.0131}}}

test parse-garbled {a peak that is no number fails} -body {
    constraints::parse_job [views::slurp $cases/constraints_jobs_log_garbled.txt] 0 [dict create checks 1]
} -returnCodes error -result {job 0 has no unsafe peak in the log}

test parse-no-knee {a log without the knee line fails} -body {
    constraints::parse_job [views::slurp $cases/constraints_jobs_log_no_knee.txt] 0 [dict create checks 1]
} -returnCodes error -result {job 0 has no knee in the log}

test parse-no-check {a log that lacks a check's peak fails} -body {
    constraints::parse_job [views::slurp $cases/constraints_jobs_log_no_check.txt] 0 [dict create checks {1 2}]
} -returnCodes error -result {job 0 has no peak of check 2 in the log}

test parse-missing-job {a log with fewer jobs than planned fails} -body {
    constraints::parse_job [views::slurp $cases/constraints_jobs_log.txt] 2 [dict create checks {}]
} -returnCodes error -result {job 2 has no safe peak in the log}

# Settling a job into its task

proc outcome {safe unsafe lo hi checks} {
    dict create safe_peak $safe unsafe_peak $unsafe lo $lo hi $hi checks $checks
}

test settle-knee {a knee keeps the safe end and its interval, and ends the task when no check breaks} -body {
    set job [constraints::first_job [two_task] 0]
    lassign [constraints::settle_job [two_task] $job [outcome 0.01 0.5 20e-12 21.5e-12 {1 0.1 2 0.05}]] task next
    list [dict get $task found bound] [format %.4g [dict get $task found offset]] \
        [format %.3g [dict get $task found resolution]] [dict get $task found history] $next
} -result {knee 2e-11 1.5e-12 dc {}}

test settle-window {a far end at exactly the limit leaves the window's end} -body {
    set job [constraints::first_job [two_task] 0]
    lassign [constraints::settle_job [two_task] $job [outcome 0.01 0.1 -400e-12 400e-12 {1 0.05 2 0.05}]] task
    list [dict get $task found bound] [format %g [dict get $task found offset]] [format %g [constraints::value setup [dict get $task found offset]]]
} -result {window 4e-10 -4e-10}

test settle-later-search-safe {a later search whose far end, an earlier knee, does not break keeps that knee} -body {
    set job [dict create task 0 candidate 1 safe -400e-12 unsafe 100e-12 halvings 9 checks {0 2}]
    lassign [constraints::settle_job [two_task] $job [outcome 0.01 0.1 -400e-12 100e-12 {0 0.05 2 0.05}]] task next
    list [dict get $task found bound] [format %g [dict get $task found offset]] [dict get $task found history] $next
} -result {knee 1e-10 cold {}}

test settle-check-breaks {a check just past the limit is searched next, from the safe end to the knee} -body {
    set job [constraints::first_job [two_task] 0]
    lassign [constraints::settle_job [two_task] [dict merge $job {task 3}] [outcome 0.01 0.5 100e-12 101.5e-12 {1 0.1001 2 0.1}]] task next
    list [dict get $next task] [dict get $next candidate] [format %g [dict get $next safe]] [format %g [dict get $next unsafe]] \
        [dict get $next halvings] [dict get $next checks]
} -result {3 1 -4e-10 1e-10 9 {0 2}}

test settle-worst-check {the check with the higher peak is searched, in either order} -body {
    set job [dict merge [constraints::first_job [two_task] 0] {task 0}]
    lassign [constraints::settle_job [two_task] $job [outcome 0.01 0.5 0 1e-12 {1 0.2 2 0.3}]] task first
    lassign [constraints::settle_job [two_task] $job [outcome 0.01 0.5 0 1e-12 {2 0.3 1 0.2}]] task second
    list [dict get $first candidate] [dict get $second candidate]
} -result {2 2}

test settle-safe-broken {a safe end just past the limit fails} -body {
    constraints::settle_job [two_task] [constraints::first_job [two_task] 0] [outcome 0.1001 0.5 0 1e-12 {}]
} -returnCodes error -match glob -result {setup of AH*after dc*0.100 of VDD at the safe end*}

test settle-safe-at-limit {a safe end at exactly the limit is no failure} -body {
    lassign [constraints::settle_job [two_task] [constraints::first_job [two_task] 0] [outcome 0.1 0.5 0 1e-12 {}]] task
    dict get $task found bound
} -result knee

test settle-rounds {a check that still breaks after as many searches as candidates fails} -body {
    set task [dict merge [two_task] {rounds 2}]
    constraints::settle_job $task [constraints::first_job $task 0] [outcome 0.01 0.5 0 1e-12 {1 0.2}]
} -returnCodes error -match glob -result {setup of AH: a check still breaks after 3 searches*}

test halvings-width {a narrower window needs fewer halvings for the same resolution} -body {
    list [constraints::halvings -400e-12 400e-12] [constraints::halvings -400e-12 -300e-12] \
        [constraints::halvings -400e-12 -299.9e-12] [constraints::halvings 0 1e-12] [format %.5g [constraints::resolution]]
} -result {9 6 7 1 1.5625e-12}

test first-job {a first job searches its start candidate over the window and checks every other} -body {
    set job [constraints::first_job [two_task] 1]
    list [dict get $job candidate] [format %g [dict get $job safe]] [format %g [dict get $job unsafe]] [dict get $job halvings] [dict get $job checks]
} -result {1 -4e-10 4e-10 9 {0 2}}

test same-candidate {the candidate in the same side state and history is found, and a missing one fails} -body {
    set found [dict create state {AH 1 AL 0 BH 1 BL 0} history cold]
    list [constraints::same_candidate [two_task] $found] \
        [catch {constraints::same_candidate [two_task] [dict replace $found history after_AL_BL]} message] $message
} -result {1 1 {setup of AH has no candidate in 'AH 1 AL 0 BH 1 BL 0' after after_AL_BL}}

test entry-fields {a settled task gives Liberty's value, its bound, state and history} -body {
    set job [constraints::first_job [two_task] 0]
    lassign [constraints::settle_job [two_task] $job [outcome 0.01 0.5 20e-12 21.5e-12 {}]] task
    set entry [constraints::entry $task]
    list [dict get $entry value] [dict get $entry history] [dict get $entry rounds]
} -result {-2e-11 dc 1}

test rounds-cold-start {on sdl_and2_1 at typical, the cold start breaks at the DC knee of AH and moves it earlier} -body {
    set corner [dict get [char::corners $root/signoff/sdl.limits.toml] typ_1p20V_25C]
    set netlist $cases/char_and2.spice
    set state {AH 1 AL 0 BH 0 BL 1}
    set search [dict create kind setup pin AH state $state rails QH clock_slew 0.05 data_slew 0.05]
    set task [dict create kind setup pin AH clock_slew 0.05 data_slew 0.05 candidates [list \
        [dict merge $search {history {name dc}}] [dict merge $search {history {name cold}}]]]
    set jobs [list [dict merge [constraints::first_job $task 0] {task 0}]]
    set folder [makeDirectory rounds]
    set ports [char::netlist_ports $netlist sdl_and2_1]
    set tasks [constraints::rounds sdl_and2_1 $corner $and2 $netlist $ports $folder [list $task] $jobs first]
    set entry [constraints::entry [lindex $tasks 0]]

    # the DC knee from the first round's log, for comparison
    set log [views::slurp $folder/first-1/run.log]
    set dc [constraints::value setup [dict get [constraints::parse_job $log 0 [lindex $jobs 0]] lo]]
    set shift [expr {([dict get $entry value] - $dc) * 1e12}]
    list [dict get $entry history] [dict get $entry rounds] [expr {$shift > 0.5 && $shift < 5}] [dict get $entry bound]
} -result {cold 2 1 knee}

# Histories and the parameters of a run

test histories-two-pairs {a two-pair cell runs settled at DC, cold and after each of its four vectors} -body {
    lmap history [constraints::histories $and2] {dict get $history name}
} -result {dc cold after_AH_BH after_AH_BL after_AL_BH after_AL_BL}

test histories-named {the carry cell runs after the two vectors its arc list names} -body {
    set mcc4 [char::read_arcs $root/cells/sdl_mcc4_1/sdl_mcc4_1.arcs]
    list [llength [constraints::histories $mcc4]] [llength [dict get [lindex [constraints::tasks $mcc4] 0] candidates]]
} -result {4 4}

test tasks-two-pairs {a two-pair cell has one task a rail, kind and grid point, the first point first} -body {
    set tasks [constraints::tasks $and2]
    list [llength $tasks] [llength [dict get [lindex $tasks 0] candidates]] \
        [lsort -unique [lmap task [lrange $tasks 0 7] {list [dict get $task clock_slew] [dict get $task data_slew]}]] \
        [lsort -unique [lmap task [lrange $tasks 8 end] {expr {[dict get $task clock_slew] == 0.05 && [dict get $task data_slew] == 0.05}}]]
} -result {32 12 {{0.05 0.05}} 0}

test vector-name {a vector is named by the resolved rail of each pair} -body {
    list [constraints::vector_name $and2 {AH 0 AL 1 BH 1 BL 0}] \
        [catch {constraints::vector_name $and2 {AH 1 AL 1 BH 1 BL 0}} message] $message
} -result {AL_BH 1 {vector 'AH 1 AL 1 BH 1 BL 0' leaves the pair AH AL unresolved}}

test previous-unresolved {a previous vector with a pair both high fails} -body {
    char::read_arcs $cases/char_arcs_previous_unresolved.arcs
} -returnCodes error -match glob -result {*previous vector 'AH 1 AL 1 BH 1 BL 0' leaves the pair AH AL unresolved}

test previous-unnamed {a previous vector that misses a rail fails} -body {
    char::read_arcs $cases/char_arcs_previous_unnamed.arcs
} -returnCodes error -match glob -result {*previous vector 'AH 1 AL 0 BH 1' does not name BL}

test previous-other-pin {a previous vector that names a pin of no pair fails} -body {
    char::read_arcs $cases/char_arcs_previous_other.arcs
} -returnCodes error -match glob -result {*previous vector 'AH 1 AL 0 BH 1 BL 0 CLKB 1' names CLKB, which is no rail of a pair}

test previous-twice {previous vectors given twice fail} -body {
    char::read_arcs $cases/char_arcs_previous_twice.arcs
} -returnCodes error -match glob -result {*previous given twice}

# Levels of each input in a run: from the DC point, while empty, and once resolved
proc levels {search} {
    global and2
    lassign [constraints::params $and2 1.2 $search] params
    list [dict get $params hc] {*}[lmap pin {AH AL BH BL} {
        lmap key {p e a b} {format %g [dict get $params ${key}_$pin]}
    }]
}

set setup_ah [dict create kind setup pin AH state {AH 1 AL 0 BH 1 BL 0} rails QL clock_slew 0.05 data_slew 0.05]

test params-dc {settled at DC, every rail holds its level until the target's edge} -body {
    levels $setup_ah
} -result {0 {0 0 0 1.2} {0 0 0 0} {1.2 1.2 1.2 1.2} {0 0 0 0}}

test params-cold {after a cold start, every pair is empty until it resolves} -body {
    levels [dict merge $setup_ah {history {name cold}}]
} -result {0 {0 0 0 1.2} {0 0 0 0} {0 0 1.2 1.2} {0 0 0 0}}

test params-clocked {after a clocked evaluation, every rail starts at its previous level and empties} -body {
    levels [dict merge $setup_ah {history {name after_AL_BL previous {AH 0 AL 1 BH 0 BL 1}}}]
} -result {1 {0 0 0 1.2} {1.2 0 0 0} {0 0 1.2 1.2} {1.2 0 0 0}}

test params-hold {a hold run resolves its target with the other pairs and drops it after the edge} -body {
    levels [dict create kind hold pin BH state {BH 1 BL 0 AH 1 AL 0} rails QL clock_slew 0.05 data_slew 0.05 history {name cold}]
} -result {0 {0 0 1.2 1.2} {0 0 0 0} {0 0 1.2 0} {0 0 0 0}}

test params-previous-missing {a history without a rail's previous level fails} -body {
    constraints::params $and2 1.2 [dict merge $setup_ah {history {name after_x previous {AH 1 AL 0}}}]
} -returnCodes error -result {history after_x gives BH no previous level}

# Every edge of a source must follow the one before it, at the window's safe end and with the
# slowest slews of the grid, where the target's edge comes closest to the pairs resolving
test params-edges-ordered {the history's edges come before the target's at every corner of the grid} -body {
    set ordered 1
    foreach kind {setup hold} {
        lassign [dict get $constraints::windows $kind] safe
        foreach clock_slew {0.05 0.2} data_slew {0.05 0.2} {
            set search [dict create kind $kind pin AH state {AH 1 AL 0 BH 1 BL 0} rails QL clock_slew $clock_slew \
                data_slew $data_slew history {name after_AH_BH previous {AH 1 AL 0 BH 1 BL 0}}]
            lassign [constraints::params $and2 1.2 $search] params stop from
            dict with params {}
            set times [list $hf [expr {$hf + $rp}] $hr [expr {$hr + $rp}] $ha [expr {$ha + $rp}] [expr {$s_AH + $safe}] \
                [expr {$s_AH + $safe + $r_AH}] $stop]
            if {[lsort -real $times] ne $times || $from > $tf} {set ordered 0}
        }
    }
    set ordered
} -result 1

test value-signs {setup is the negative of the latest arrival; hold is the earliest change} -body {
    list [constraints::value setup 12e-12] [constraints::value setup -12e-12] [constraints::value hold -64e-12]
} -result {-1.2e-11 1.2e-11 -6.4e-11}

test worst-both-orders {the largest figure over side states wins in either order} -body {
    set a [found setup AH {BH 1} -11e-12]
    set b [found setup AH {BL 1} -16e-12]
    list [dict get [constraints::worst [list $a $b] setup AH 0.05 0.05] state] \
        [dict get [constraints::worst [list $b $a] setup AH 0.05 0.05] state]
} -result {{BH 1} {BH 1}}

test worst-other-point {a search at another grid point is not taken} -body {
    constraints::worst [list [found setup AH {} 0 0.2 0.05]] setup AH 0.05 0.05
} -returnCodes error -match glob -result {no setup search of AH*}

test result-missing {a missing result fails} -body {
    constraints::read_result $cases/no_such_result.tcl
} -returnCodes error -match glob -result {missing constraints result*}

test result-garbled {a result whose search lacks its figure fails} -body {
    constraints::read_result $cases/constraints_result_garbled.tcl
} -returnCodes error -match glob -result {garbled constraints result*without state}

# Liberty and Verilog

test liberty-groups {setup falling on the rise and hold rising on the fall, rows by the rail's slew} -body {
    set searches [list [found setup AH {} -11e-12 0.05 0.05] [found setup AH {} -9e-12 0.2 0.05] \
        [found setup AH {} -8e-12 0.05 0.2] [found setup AH {} -7e-12 0.2 0.2] \
        [found hold AH {} -5e-10 0.05 0.05 window] [found hold AH {} -5e-10 0.2 0.05 window] \
        [found hold AH {} -5e-10 0.05 0.2 window] [found hold AH {} -5e-10 0.2 0.2 window]]
    lassign [liberty::constraint_groups [dict create clock_slews {0.05 0.2} data_slews {0.05 0.2} searches $searches] CLKB 1 AH] text checks
    list [regexp {timing_type : setup_falling;\s+rise_constraint \(constraint_2x2\)} $text] \
        [regexp {timing_type : hold_rising;\s+fall_constraint \(constraint_2x2\)} $text] \
        [regexp {"-0.011, -0.009", \\\s+"-0.008, -0.007"} $text] $checks
} -result {1 1 1 {{setup AH -0.0110 CLKB negedge} {hold AH -0.5000 CLKB posedge}}}

test liberty-read-back {the bench reads the first entry of each table with its slews} -body {
    lmap c [bench::read_liberty $cases/constraints_lib.lib sdl_test_1 CLKB] {
        list [dict get $c kind] [dict get $c pin] [format %.4g [expr {[dict get $c value] * 1e12}]] [dict get $c data_slew] [dict get $c clock_slew]
    }
} -result {{setup AH -10.9 0.05 0.05} {hold AH -500 0.05 0.05} {setup AL 20 0.05 0.05}}

test liberty-garbled {a garbled table entry fails} -body {
    bench::read_liberty $cases/constraints_lib_garbled.lib sdl_test_1 CLKB
} -returnCodes error -match glob -result {garbled sdl_test_1 AH setup_falling values*}

test liberty-other-clock {a check related to another pin fails} -body {
    bench::read_liberty $cases/constraints_lib_other_clock.lib sdl_test_1 CLKB
} -returnCodes error -result {sdl_test_1 AH: setup_falling is not related to CLKB}

test liberty-unclosed {an unclosed library fails} -body {
    bench::read_liberty $cases/constraints_lib_unclosed.lib sdl_test_1 CLKB
} -returnCodes error -result {unbalanced braces in Liberty}

test liberty-no-cell {a cell the library lacks fails} -body {
    bench::read_liberty $cases/constraints_lib.lib sdl_and2_1 CLKB
} -returnCodes error -match glob -result {*has no cell sdl_and2_1}

test liberty-missing {a missing library fails} -body {
    bench::read_liberty $cases/no_such.lib sdl_test_1 CLKB
} -returnCodes error -match glob -result {missing Liberty*}

# Bench cases and figures

test offset-setup {a setup of -10 ps puts the rail 10 ps after CLKB, 30% short 13 ps after} -body {
    list [format %.1f [expr {[bench::offset setup -10e-12 0] * 1e12}]] [format %.1f [expr {[bench::offset setup -10e-12 0.3] * 1e12}]] \
        [format %.1f [expr {[bench::offset setup 20e-12 0.3] * 1e12}]]
} -result {10.0 13.0 -14.0}

test offset-hold {a hold of -64 ps changes the rail 64 ps before CLKB rises, 30% short 83.2 ps before} -body {
    list [format %.1f [expr {[bench::offset hold -64e-12 0.3] * 1e12}]] [format %.1f [expr {[bench::offset hold 10e-12 0.3] * 1e12}]]
} -result {-83.2 7.0}

test at-window-edge {the window's end is recognised within 0.05 ps and not past it} -body {
    list [bench::at_window hold -500e-12] [bench::at_window hold -500.04e-12] [bench::at_window hold -500.06e-12] \
        [bench::at_window setup -400e-12] [bench::at_window setup -399.9e-12]
} -result {1 1 0 1 0}

test plan-histories {each side state runs at the limit in every history, once each} -body {
    set runs [bench::plan $and2 [list [found setup AH {} -11e-12]]]
    list [llength $runs] [llength [lsort -unique [lmap r $runs {list [dict get $r state] [dict get $r history name]}]]] \
        [lsort -unique [lmap r $runs {dict get $r case}]]
} -result {12 12 at}

test short-worst-candidate {the short run takes the side state and history with the highest peak, in either order} -body {
    set runs [bench::plan $and2 [list [found setup AH {} -11e-12]]]
    set peaks [lrepeat [llength $runs] 0.05]
    lset peaks 3 0.0991
    lset peaks 7 0.0990
    set first [lindex [bench::short_runs $runs $peaks] 0]
    set second [lindex [bench::short_runs [lreverse $runs] [lreverse $peaks]] 0]
    list [expr {[dict get $first history] eq [dict get [lindex $runs 3] history]}] \
        [expr {[dict get $second history] eq [dict get [lindex $runs 3] history] && [dict get $second state] eq [dict get [lindex $runs 3] state]}] \
        [dict get $first case] [format %.1f [expr {[dict get $first offset] * 1e12}]]
} -result {1 1 short 14.3}

test short-window {a constraint at the window's end gets no short run} -body {
    set runs [bench::plan $and2 [list [found hold AH {} -500e-12] [found hold BH {} -64e-12]]]
    set shorts [bench::short_runs $runs [lrepeat [llength $runs] 0.05]]
    list [llength $shorts] [dict get [lindex $shorts 0] pin]
} -result {1 BH}

# A bench run as bench::plan leaves it, for the figures
proc run {kind pin case value {history dc}} {
    dict create kind $kind pin $pin case $case value $value history [dict create name $history]
}

test figures-both-orders {the at figure is the highest peak and the short figure the least worst, in either order} -body {
    set runs [list [run setup AH at -1e-11] [run setup AH short -1e-11] [run hold BH at -6e-11] [run hold BH short -6e-11] \
        [run setup AH at -1e-11 cold]]
    set peaks {0.08 0.15 0.05 0.30 0.02}
    set first [bench::figures $runs $peaks]
    set second [bench::figures [lreverse $runs] [lreverse $peaks]]
    list [dict get $first at_limit_peak] [dict get $first short_least_peak] [dict get $second at_limit_peak] [dict get $second short_least_peak]
} -result {0.08 0.15 0.08 0.15}

test figures-histories {the clocked and cold runs give the history figure, the DC-settled ones the at figure} -body {
    set runs [list [run setup AH at -1e-11] [run setup AH at -1e-11 cold] [run setup AH at -1e-11 after_AH_BH] [run setup AH short -1e-11]]
    set first [bench::figures $runs {0.09 0.1001 0.12 0.3}]
    set second [bench::figures [lreverse $runs] [lreverse {0.09 0.1001 0.12 0.3}]]
    list [dict get $first at_limit_peak] [dict get $first history_peak] [dict get $second history_peak] [dict get $first setup_AH_at]
} -result {0.09 0.12 0.12 0.12}

test figures-no-history {figures without a clocked or cold run fail} -body {
    bench::figures [list [run setup AH at -1e-11] [run setup AH short -1e-11]] {0.09 0.2}
} -returnCodes error -result {no run after a clocked evaluation or a cold start}

test figures-side-states {a short figure takes the worst side state and history of its rail} -body {
    set runs [list [run setup BH short -5e-11] [run setup BH short -5e-11 cold] [run setup BH at -5e-11] [run setup BH at -5e-11 cold]]
    dict get [bench::figures $runs {0.012 0.6 0.05 0.05}] short_least_peak
} -result 0.6

test figures-all-window {figures with no knee at all fail} -body {
    bench::figures [list [run hold AH at -5e-10] [run hold AH at -5e-10 cold]] {0.01 0.01}
} -returnCodes error -match glob -result {no constraint lies at a knee*}

test bench-no-signoff {the bench run outside signoff fails} -body {
    set status [catch {exec env -u SIGNOFF_CORNER [info nameofexecutable] $root/bench/constraints.tcl sdl_and2_1} message]
    list $status [string match "*SIGNOFF_CORNER is not set*" $message]
} -result {1 1}

# Second method

test knee-both-orders {the crossing is interpolated from either order of the sweep} -body {
    list [format %.1f [expr {[check::knee {0 10e-12 20e-12} {0.05 0.09 0.13} 0.1] * 1e12}]] \
        [format %.1f [expr {[check::knee {20e-12 10e-12 0} {0.13 0.09 0.05} 0.1] * 1e12}]]
} -result {12.5 12.5}

test knee-none {a sweep that never crosses the limit fails} -body {
    check::knee {0 10e-12} {0.05 0.0999} 0.1
} -returnCodes error -match glob -result {*does not cross*}

test knee-twice {a sweep that crosses twice fails} -body {
    check::knee {0 10e-12 20e-12} {0.05 0.2 0.05} 0.1
} -returnCodes error -match glob -result {*more than once}

test sweep-classes {a sweep at or under the limit is safe, one just past it throughout is broken} -body {
    list [check::sweep {0 1e-11} {0.05 0.1} 0.1] [check::sweep {0 1e-11} {0.1001 0.3} 0.1] \
        [lindex [check::sweep {0 1e-11} {0.05 0.15} 0.1] 0]
} -result {{safe {}} {broken {}} knee}

test sweep-empty {a sweep without runs fails} -body {
    check::sweep {} {} 0.1
} -returnCodes error -result {a sweep without runs}

test verdict-worst {the latest knee is compared, in either order of the points} -body {
    set points {{knee -40e-12} {safe {}} {knee -35e-12}}
    list [check::verdict -35e-12 $points 3] [check::verdict -35e-12 [lreverse $points] 3]
} -result {{ok -35e-12 {}} {ok -35e-12 {}}}

test verdict-limit {a knee 3.1 ps from Liberty fails and one 2.9 ps from it passes} -body {
    list [lindex [check::verdict -35e-12 {{knee -38.1e-12}} 3] 0] [lindex [check::verdict -35e-12 {{knee -37.9e-12}} 3] 0] \
        [lindex [check::verdict -35e-12 {{knee -31.9e-12}} 3] 0]
} -result {FAIL ok FAIL}

test verdict-broken {a history that breaks throughout the sweep fails, whatever the other knees} -body {
    check::verdict -35e-12 {{knee -35e-12} {broken {}}} 3
} -result {FAIL {} {a history breaks throughout the sweep, so Liberty is optimistic}}

test verdict-all-safe {a rail safe throughout the sweep in every history fails} -body {
    check::verdict -35e-12 {{safe {}} {safe {}}} 3
} -result {FAIL {} {every history is safe throughout the sweep, so Liberty is pessimistic}}

# Sources of the second method: times of a source's PWL points past the start
proc pwl_times {line} {
    regexp {PWL\((.*)\)} $line -> points
    lmap {time level} $points {format %.4g $time}
}

test check-sources-dc {settled at DC, the side rail stands at its level and CLKB has one evaluation} -body {
    set lines [check::sources 1.08 setup AH {BH 1 BL 0} 20e-12 dc]
    list [lindex $lines 3] [llength [pwl_times [lindex $lines 0]]]
} -result {{vBH BH 0 PWL(0 1.08)} 5}

test check-sources-cold {after a cold start, the side rail resolves 1 ns before CLKB falls} -body {
    set lines [check::sources 1.08 setup AH {BH 1 BL 0} 20e-12 cold]
    list [pwl_times [lindex $lines 3]] [pwl_times [lindex $lines 4]] [pwl_times [lindex $lines 1]]
} -result {{0 2.6e-09 2.683e-09} 0 {0 3.62e-09 3.703e-09}}

test check-sources-clocked {after a clocked evaluation, CLKB falls for it and every rail empties as it ends} -body {
    set lines [check::sources 1.08 setup AH {BH 1 BL 0} 20e-12 {AH 0 AL 1 BH 0 BL 1}]
    list [llength [pwl_times [lindex $lines 0]]] [pwl_times [lindex $lines 2]] [regexp {PWL\(0 1.08 } [lindex $lines 2]] \
        [pwl_times [lindex $lines 3]] [regexp {PWL\(0 0(\.0)? } [lindex $lines 3]]
} -result {9 {0 1.6e-09 1.683e-09} 1 {0 1.6e-09 1.683e-09 2.6e-09 2.683e-09} 1}

# OpenSTA demo: CLKB falling too early violates setup, falling late does not

set kit_lib $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

proc demo {sdc} {
    global root cases kit_lib
    set status [catch {exec env KIT_LIB=$kit_lib SDL_LIB=$root/lib/sdl_typ_1p20V_25C.lib \
        NETLIST=$cases/constraints_demo.v SDC=$sdc sta -no_splash -exit $root/bench/constraints_sta.tcl} output]
    return [list $status $output]
}

test sta-early-violates {OpenSTA reports a setup violation when CLKB falls 50 ps after CLK} -body {
    lassign [demo $cases/constraints_demo.sdc] status output
    list $status [regexp {constraints sta: setup violated} $output] [regexp -nocase {warning} $output]
} -result {0 1 0}

test sta-late-passes {the demo fails when CLKB falls 600 ps after CLK, so no violation} -body {
    lassign [demo $cases/constraints_demo_late.sdc] status output
    list $status [regexp {constraints sta: no setup violation} $output]
} -result {1 1}

test sta-missing-sdc {the demo fails on a missing SDC} -body {
    lassign [demo $cases/no_such.sdc] status output
    list $status [regexp {SDC is not set or not readable} $output]
} -result {1 1}

cleanupTests
