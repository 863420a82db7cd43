# Scanned precharge states and the overlap rule
source [file join [file dirname [info script]] common.tcl]
source $root/char/characterise.tcl

# Count states by the number of pairs they resolve, as a sorted dict
proc resolved_counts {spec states} {
    set counts [dict create]
    foreach state $states {
        set resolved 0
        foreach pair [dict get $spec pairs] {
            if {[dict get $state [lindex $pair 0]] || [dict get $state [lindex $pair 1]]} {incr resolved}
        }
        dict incr counts $resolved
    }
    return [lsort -stride 2 -integer -index 0 $counts]
}

# Fake operating point of a run, drawing the given current from its inputs
proc op {current} {
    dict create power 1e-6 current $current vdd_power 0 clock_current 0
}

set two [dict create clock CLKB precharge 1 pairs {{AH AL} {BH BL}}]
set three [dict create clock CLKB precharge 1 pairs {{AH AL} {BH BL} {CH CL}}]
set nine [char::read_arcs $cases/char_scan_nine.arcs]
set listed {{CLKB 1 AH 0 AL 1} {CLKB 1 AH 1 AL 0 BH 1 BL 0}}

# Sample of the precharge states

test sample-two {two pairs keep every state, in the order of the full scan} -body {
    set full {}
    foreach a {{0 0} {1 0} {0 1}} {
        foreach b {{0 0} {1 0} {0 1}} {
            lappend full [list CLKB 1 AH {*}[lindex $a 0] AL {*}[lindex $a 1] BH {*}[lindex $b 0] BL {*}[lindex $b 1]]
        }
    }
    puts "comparing the two-pair sample with all eight states"
    expr {[char::pair_states $two] eq [lrange $full 1 end]}
} -result 1

test sample-three {three pairs keep all 26 states} -body {
    set states [char::pair_states $three]
    list [llength $states] [resolved_counts $three $states]
} -result {26 {1 6 2 12 3 8}}

test sample-nine {nine pairs keep one or two pairs resolved, or all nine} -body {
    set states [char::pair_states $nine]
    list [llength $states] [resolved_counts $nine $states] [llength [lsort -unique $states]]
} -result {674 {1 18 2 144 9 512} 674}

test sample-one {a limit of one pair resolved drops the states with two} -setup {
    set saved $char::scan_resolved
    set char::scan_resolved 1
} -body {
    resolved_counts $three [char::pair_states $three]
} -cleanup {
    set char::scan_resolved $saved
} -result {1 6 3 8}

test sample-garbled-limit {a limit that is no count fails} -setup {
    set saved $char::scan_resolved
    set char::scan_resolved two
} -body {
    char::pair_states $two
} -cleanup {
    set char::scan_resolved $saved
} -returnCodes error -match glob -result {garbled scan_resolved 'two'*}

test plan-nine {nine pairs run 672 scanned states, both listed overlap states left out} -body {
    set kinds [dict create]
    foreach run [char::plan_runs $nine 1.2] {
        dict incr kinds [dict get $run kind]
    }
    list [dict get $kinds scan] [dict get $kinds overlap] [dict get $kinds leakage]
} -result {672 2 3}

# Holding a listed state

test holds-inside {a state with one more pair resolved holds the listed state} -body {
    char::state_holds {CLKB 1 AH 0 AL 1 BH 1 BL 0} {CLKB 1 AH 0 AL 1}
} -result 1

test holds-outside {a state that differs in one listed pin does not hold it} -body {
    list [char::state_holds {CLKB 1 AH 1 AL 0 BH 1 BL 0} {CLKB 1 AH 0 AL 1}] \
        [char::state_holds {CLKB 0 AH 0 AL 1 BH 1 BL 0} {CLKB 1 AH 0 AL 1}]
} -result {0 0}

test holds-empty-pair {a listed state that names a pair empty holds only the empty pair} -body {
    list [char::state_holds {CLKB 1 AH 0 AL 1 BH 0 BL 0} {CLKB 1 AH 0 AL 1 BH 0 BL 0}] \
        [char::state_holds {CLKB 1 AH 0 AL 1 BH 1 BL 0} {CLKB 1 AH 0 AL 1 BH 0 BL 0}]
} -result {1 0}

test holds-unnamed-low {a pin that the state does not name counts as low} -body {
    list [char::state_holds {CLKB 1 AL 1} {CLKB 1 AH 0 AL 1}] [char::state_holds {CLKB 1 AL 1} {CLKB 1 AH 1}]
} -result {1 0}

test first-held-order {the held one of two listed states is picked in either order} -body {
    set state {CLKB 1 AH 1 AL 0 BH 1 BL 0}
    list [char::first_held $state $listed] [char::first_held $state [lreverse $listed]]
} -result {{CLKB 1 AH 1 AL 0 BH 1 BL 0} {CLKB 1 AH 1 AL 0 BH 1 BL 0}}

test first-held-none {a state that holds no listed state picks none} -body {
    char::first_held {CLKB 1 AH 0 AL 0 BH 1 BL 0} $listed
} -result {}

# The overlap check of a scanned state

test scan-holds-draws {a state that holds a listed state and draws just over 1 uA passes} -body {
    char::check_overlap {kind scan state {CLKB 1 AH 0 AL 1 BH 1 BL 0}} [op 1.01e-6] $listed
} -result {}

test scan-holds-no-draw {a state that holds a listed state and draws just under 1 uA fails} -body {
    char::check_overlap {kind scan state {CLKB 1 AH 0 AL 1 BH 1 BL 0}} [op 0.99e-6] $listed
} -returnCodes error -result {state 'CLKB 1 AH 0 AL 1 BH 1 BL 0' holds the overlap state 'CLKB 1 AH 0 AL 1' but draws only 9.9e-07 A from its inputs}

test scan-free-draws {a state that holds no listed state and draws just over 1 uA fails} -body {
    char::check_overlap {kind scan state {CLKB 1 AH 1 AL 0 BH 0 BL 0}} [op 1.01e-6] $listed
} -returnCodes error -match glob -result {*holds no overlap state; list it as overlap}

test scan-free-no-draw {a state that holds no listed state and draws just under 1 uA passes} -body {
    char::check_overlap {kind scan state {CLKB 1 AH 1 AL 0 BH 0 BL 0}} [op 0.99e-6] $listed
} -result {}

test scan-picks-held {the message names the held state with the listed states in either order} -body {
    set run {kind scan state {CLKB 1 AH 1 AL 0 BH 1 BL 0}}
    catch {char::check_overlap $run [op 0.5e-6] $listed} first
    catch {char::check_overlap $run [op 0.5e-6] [lreverse $listed]} second
    list [string match {*'CLKB 1 AH 1 AL 0 BH 1 BL 0' but*} $first] [string match {*'CLKB 1 AH 1 AL 0 BH 1 BL 0' but*} $second]
} -result {1 1}

test scan-listed-no-draw {a listed state just under 1 uA still fails} -body {
    char::check_overlap {kind overlap state {CLKB 1 AH 0 AL 1}} [op 0.99e-6] $listed
} -returnCodes error -match glob -result {overlap state 'CLKB 1 AH 0 AL 1' draws only*}

test scan-leakage-holds {a leakage state that draws fails even where it holds a listed state} -body {
    char::check_overlap {kind leakage state {CLKB 1 AH 0 AL 1 BH 0 BL 0}} [op 1.01e-6] $listed
} -returnCodes error -match glob -result {*list it as overlap}

test scan-garbled-current {a current that is no number fails} -body {
    char::check_overlap {kind scan state {CLKB 1 AH 1 AL 0 BH 0 BL 0}} [op nan] $listed
} -returnCodes error -result {garbled input current 'nan'}

test scan-unknown-kind {a run of a kind without an overlap check fails} -body {
    char::check_overlap {kind clock state {CLKB 1 AH 1 AL 0}} [op 0] $listed
} -returnCodes error -result {no overlap check for a run of kind clock}

# The two-pair cells

# Under the old rule a state drew exactly when it was listed; under the new rule a
# scanned state of these cells holds a listed state exactly when it is listed itself
foreach cell {sdl_and2_1 sdl_xor2_1} {
    test scan-same-$cell "$cell: every state holds a listed overlap state exactly when it is listed" -body {
        set spec [char::read_arcs $root/cells/$cell/$cell.arcs]
        set overlaps [dict get $spec overlap]
        puts "checking the eight precharge states of $cell"
        lmap state [char::pair_states $spec] {
            expr {([char::first_held $state $overlaps] ne "") == [char::holds_state $overlaps $state]}
        }
    } -result {1 1 1 1 1 1 1 1}
}

# Failures of a whole deck

test measure-counts-failures {every failing operating point is counted, the first reported} -body {
    set spec [dict create overlap $listed]
    set runs [list {kind scan state {CLKB 1 AH 1 AL 0 BH 0 BL 0}} \
        {kind scan state {CLKB 1 BH 1 BL 0}} {kind scan state {CLKB 1 AH 0 AL 1 BH 0 BL 1}}]
    set log "op 0 1E-6 2E-6 0 0\nop 1 1E-6 3E-6 0 0\nop 2 1E-6 4E-6 0 0\n"
    char::measure_all $spec 1.2 $runs $log [makeDirectory char_scan]
} -returnCodes error -result {run 0 (scan): state 'CLKB 1 AH 1 AL 0 BH 0 BL 0' draws 2e-06 A from its inputs and holds no overlap state; list it as overlap (2 operating points fail the overlap check)}

test arcs-overlap-no-input {an overlap state that names a pin that is no input fails} -body {
    char::read_arcs $cases/char_arcs_overlap_no_input.arcs
} -returnCodes error -match glob -result {*overlap state 'CLKB 1 AH 0 AL 1 BLL 1' names BLL, which is no input}

cd $root
removeDirectory char_scan
cleanupTests
