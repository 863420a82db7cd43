# Energy bench and its second methods
source [file join [file dirname [info script]] common.tcl]
source $root/bench/energy_check.tcl

set and2 [char::read_arcs $root/cells/sdl_and2_1/sdl_and2_1.arcs]
set xor2 [char::read_arcs $root/cells/sdl_xor2_1/sdl_xor2_1.arcs]
set cmpg [char::read_arcs $root/cells/sdl_cmpg_1/sdl_cmpg_1.arcs]
set mcc4 [char::read_arcs $root/cells/sdl_mcc4_1/sdl_mcc4_1.arcs]
set two_pairs {A -200e-12 B -100e-12}

# Legal vectors

test legal-read {the legal expression of a named cell} -body {
    energy::read_legal $cases/energy_config.toml cell_a
} -result {CLKB | ((AH ^ AL) & (BH ^ BL))}

test legal-missing {a cell without a [[cell]] table fails} -body {
    energy::read_legal $cases/energy_config.toml cell_c
} -returnCodes error -match glob -result {*no legal expression of cell_c}

test legal-garbled {an unquoted legal expression fails} -body {
    energy::read_legal $cases/energy_config.toml cell_b
} -returnCodes error -match glob -result {*garbled legal expression of cell_b}

test evaluate-unknown {an expression naming a pin without a level fails} -body {
    energy::evaluate {AH & CH} {AH 1}
} -returnCodes error -match glob -result {*names CH*}

test vectors-two-pairs {the two-pair cells run all four evaluations, pair A first} -body {
    energy::vectors $and2 [energy::read_legal $root/signoff/sdl.toml sdl_and2_1]
} -result {{AH 0 AL 1 BH 0 BL 1} {AH 0 AL 1 BH 1 BL 0} {AH 1 AL 0 BH 0 BL 1} {AH 1 AL 0 BH 1 BL 0}}

test vectors-carry {the carry cell runs the 162 legal evaluations of its signoff entry} -body {
    llength [energy::vectors $mcc4 [energy::read_legal $root/signoff/sdl_mcc4_1.toml sdl_mcc4_1]]
} -result 162

test vectors-none {an expression that no evaluation meets fails} -body {
    energy::vectors $and2 {AH & AL}
} -returnCodes error -result {no legal evaluation}

# Arrivals and the overlap window

test arrivals-first-match {the first pattern that matches a pair sets its arrival} -body {
    energy::arrivals [dict get $mcc4 pairs] {C0 -100e-12 * -200e-12}
} -result {P0 -200e-12 G0 -200e-12 P1 -200e-12 G1 -200e-12 P2 -200e-12 G2 -200e-12 P3 -200e-12 G3 -200e-12 C0 -100e-12}

test arrivals-missing {a pair that no pattern matches fails} -body {
    energy::arrivals [dict get $and2 pairs] {A -200e-12}
} -returnCodes error -result {no arrival for pair B}

test arrivals-garbled {an arrival that is no number fails} -body {
    energy::arrivals [dict get $and2 pairs] {A -200ps B -100e-12}
} -returnCodes error -match glob -result {garbled arrival*}

test opening-and2 {pair A low opens a path alone, pair A high only with pair B} -body {
    list [energy::opening $and2 {AH 0 AL 1 BH 1 BL 0} $two_pairs] [energy::opening $and2 {AH 1 AL 0 BH 1 BL 0} $two_pairs]
} -result {-200e-12 -100e-12}

test opening-order {with the arrivals swapped, pair B first opens nothing in the and2} -body {
    list [energy::opening $and2 {AH 0 AL 1 BH 1 BL 0} {A -100e-12 B -200e-12}] [energy::opening $and2 {AH 1 AL 0 BH 1 BL 0} {A -100e-12 B -200e-12}]
} -result {-100e-12 -100e-12}

test opening-xor2 {the xor2 opens a path only once both pairs resolve} -body {
    energy::opening $xor2 {AH 0 AL 1 BH 0 BL 1} $two_pairs
} -result -100e-12

test opening-cmpg {the completion generator has no overlap state} -body {
    energy::opening $cmpg {QH 1 QL 0} {Q 100e-12}
} -result {}

# Stimulus

test pwl-edges {a rail rises and falls with ramps centred on its 50% points, its gate at the start of each} -body {
    energy::pwl 0 {{1e-9 1} {2e-9 0}}
} -result {{0 0 9.58333e-10 0 1.04167e-09 1 1.95833e-09 1 2.04167e-09 0} {0 0 9.57333e-10 0 9.58333e-10 1 1.95733e-09 1 1.95833e-09 0}}

test pwl-no-move {an event that leaves the level fails} -body {
    energy::pwl 1 {{1e-9 1}}
} -returnCodes error -match glob -result {*leaves the level at 1}

test pwl-crowded {events closer than one edge fail} -body {
    energy::pwl 0 {{1e-9 1} {1.05e-9 0}}
} -returnCodes error -match glob -result {events closer than one edge*}

test sdl-case-windows {only the counted cycles hold overlap windows, each up to the evaluate edge} -body {
    set case [energy::sdl_case sdl_and2_1 $and2 {AH AL BH BL CLKB QH QL VDD VSS} [energy::read_legal $root/signoff/sdl.toml sdl_and2_1]]
    list [dict get $case cycles] [lmap window [dict get $case windows] {lmap time $window {format %.4g $time}}]
} -result {4 {{2.8e-09 3e-09} {4.8e-09 5e-09} {6.9e-09 7e-09} {8.9e-09 9e-09}}}

test kit-case-ports {a kit cell with a port that the bench leaves open fails} -body {
    set kit {instances {{sg13g2_and2_2 {A A B B X X}}} inputs {A AH B BH} outputs {X {A & B}}}
    energy::kit_case sdl_and2_1 $and2 $kit $cases/energy_kit.spice [energy::read_legal $root/signoff/sdl.toml sdl_and2_1]
} -returnCodes error -match glob -result {*port C, which the bench does not connect}

test kit-case-changes {kit inputs move only where the vector changes them} -body {
    set kit [dict get $energy::kits sdl_and2_1]
    set case [energy::kit_case sdl_and2_1 $and2 $kit $cases/energy_kit.spice [energy::read_legal $root/signoff/sdl.toml sdl_and2_1]]
    set events [dict map {pin list} [dict get $case events] {lmap event $list {list [format %.4g [lindex $event 0]] [lindex $event 1]}}]
    list $events [lmap sample [dict get $case samples] {lindex $sample 1 1}]
} -result {{A {{2.8e-09 0} {6.8e-09 1}} B {{2.9e-09 0} {4.9e-09 1} {6.9e-09 0} {8.9e-09 1}}} {1 0 0 0 1}}

# Results

test parse-log {charges, samples and last levels come from their own lines} -body {
    set case [dict create clock "" outputs {QH QL}]
    set parsed [energy::parse [views::slurp $cases/energy_spice_log.txt] $case]
    list [dict get $parsed charges] [dict get $parsed samples] [dict get $parsed ends]
} -result {{supply 1.0E-14 drive 5.0E-15 sunk 2.0E-15} {1 {QH {0.01 1.19} QL {0.0 0.02}}} {QH 0.0 QL 0.0}}

test parse-clock-missing {a cell with a clock needs its clock charge} -body {
    energy::parse [views::slurp $cases/energy_spice_log.txt] [dict create clock CLKB outputs {QH QL}]
} -returnCodes error -result {no charge clock in the ngspice log}

test parse-garbled {a charge that is no number fails} -body {
    energy::parse [views::slurp $cases/energy_spice_log_garbled.txt] [dict create clock "" outputs {}]
} -returnCodes error -match glob -result {garbled charge drive*}

test samples-limit {0.099 and 0.901 of VDD pass, 0.101 and 0.899 fail} -body {
    set case [dict create cell test samples {{0 {}} {1e-9 {QH 1 QL 0}}}]
    set results {}
    foreach {high low} {1.081 0.119 1.079 0.119 1.081 0.121} {
        lappend results [catch {energy::check_samples $case [dict create 1 [dict create QH [list 0 $high] QL [list 0 $low]]] 1.2}]
    }
    set results
} -result {0 1 1}

test samples-missing {an output without a sample fails} -body {
    set case [dict create cell test samples {{0 {}} {1e-9 {QH 1 QL 0}}}]
    energy::check_samples $case [dict create 1 [dict create QH {0 1.2}]] 1.2
} -returnCodes error -result {no sample of QL in cycle 1}

test load-rises {each rise counts, in evaluation or in precharge, a fall does not} -body {
    set samples [dict create 1 [dict create QH {0.0 1.2} CMP {1.2 0.0}] 2 [dict create QH {0.0 0.0} CMP {1.2 0.0}]]
    format %.4g [energy::load_charge $samples [dict create QH 0.0 CMP 1.2]]
} -result 1.08e-14

test figures-hand {the split of known charges, with unequal windows in either order} -body {
    set charges [dict create supply 10e-15 drive 5e-15 sunk 2e-15 charging 3e-15 clock 4e-15]
    set first [energy::figures $charges 2 {{0 100e-12} {0 200e-12}} 1.0]
    set second [energy::figures $charges 2 {{0 200e-12} {0 100e-12}} 1.0]
    list [lmap value [dict values $first] {format %.4g $value}] [expr {$first eq $second}]
} -result {{2.5 3.5 2 8 1.5 1 150 0.006667} 1}

test figures-no-cycle {no counted cycle fails} -body {
    energy::figures {supply 1 drive 1 sunk 0 charging 0} 0 {} 1.0
} -returnCodes error -result {no counted cycle}

test bench-outside-signoff {the bench fails when signoff has not set its environment} -body {
    set status [catch {exec env -u SIGNOFF_CORNER [info nameofexecutable] $root/bench/energy.tcl} message options]
    list $status [string match "*SIGNOFF_CORNER is not set*" $message]
} -result {1 1}

# Second methods

test check-figures {figures come from name = number lines only} -body {
    check::figures $cases/energy_log.txt
} -result {and2_clock_fj 8.141 and2_overlap_fj 10.3}

test check-twice {a figure printed twice fails} -body {
    check::figures $cases/energy_log_twice.txt
} -returnCodes error -match glob -result {figure and2_clock_fj printed twice*}

test check-garbled {a figure that is no number fails} -body {
    check::figures $cases/energy_log_garbled.txt
} -returnCodes error -match glob -result {garbled figure*}

test check-empty {a log without figures fails} -body {
    check::figures $cases/energy_log_empty.txt
} -returnCodes error -match glob -result {no figures*}

test check-missing-log {a missing log fails} -body {
    check::figures $cases/no_such_log.txt
} -returnCodes error -match glob -result {missing bench log*}

test check-missing-figure {a figure the log lacks fails} -body {
    check::figure [check::figures $cases/energy_log.txt] xor2_clock_fj
} -returnCodes error -result {the bench log has no xor2_clock_fj}

test capacitance-read {the clock pin's capacitance from Liberty} -body {
    check::pin_capacitance $cases/energy_cells.lib sdl_and2_1 CLKB
} -result 0.00569

test capacitance-garbled {a capacitance that is no number fails} -body {
    check::pin_capacitance $cases/energy_cells.lib sdl_and2_1 AH
} -returnCodes error -match glob -result {*garbled capacitance 'x'}

test overlap-hand {A low stands 200 ps, A high 100 ps: 150 ps of 100 uA at 1 V a cycle is 15 fJ} -body {
    set vectors [energy::vectors $and2 [energy::read_legal $root/signoff/sdl.toml sdl_and2_1]]
    format %.4g [check::overlap_from_dc $and2 $vectors $two_pairs [char::read_overlap $cases/energy_overlap.tcl] 1.0]
} -result 15

test overlap-unequal {a state with three times the current counts in its own interval only} -body {
    set vectors [energy::vectors $and2 [energy::read_legal $root/signoff/sdl.toml sdl_and2_1]]
    format %.4g [check::overlap_from_dc $and2 $vectors $two_pairs [char::read_overlap $cases/energy_overlap_unequal.tcl] 1.0]
} -result 20

test state-spans {each state stands from its pair's arrival to the next, summed over the four vectors} -body {
    set vectors [energy::vectors $and2 [energy::read_legal $root/signoff/sdl.toml sdl_and2_1]]
    set spans [check::state_spans $and2 $vectors $two_pairs]
    list [dict size $spans] [lsort -unique [lmap {state span} $spans {format %.3g [expr {$span * 1e12}]}]]
} -result {6 {100 200}}

test overlap-swapped {with pair B first, A low opens at -100 ps and the overlap falls to 10 fJ} -body {
    set vectors [energy::vectors $and2 [energy::read_legal $root/signoff/sdl.toml sdl_and2_1]]
    format %.4g [check::overlap_from_dc $and2 $vectors {A -100e-12 B -200e-12} [char::read_overlap $cases/energy_overlap.tcl] 1.0]
} -result 10

test judge-bound {1.19 either way passes, 1.21 either way fails} -body {
    list [lindex [second::judge 1.19 1.0 $check::bound] 1] [lindex [second::judge 1.0 1.19 $check::bound] 1] \
        [lindex [second::judge 1.21 1.0 $check::bound] 1] [lindex [second::judge 1.0 1.21 $check::bound] 1]
} -result {pass pass fail fail}

test judge-factor-two {a factor of 2 or a zero fails} -body {
    list [lindex [second::judge 2.0 1.0 $check::bound] 1] [catch {second::judge 0 1.0 $check::bound}]
} -result {fail 1}

test report-listed {a failure listed in the pending list is printed and not counted, an unlisted one is counted} -body {
    set rows [list {"listed row" 1.3 1.0 plan:energy:sdl_mcc4_1/overlap/slow_1p08V_125C} {"open row" 1.0 1.3 plan:energy:sdl_mcc4_1/overlap/typ_1p20V_25C}]
    list [check::report $rows $cases/energy_pending.txt] [check::report $rows]
} -output {*} -match glob -result {1 2}

test report-listed-passing {a listed row that passes is told to leave the list} -body {
    check::report [list {"row" 1.0 1.0 plan:energy:sdl_mcc4_1/overlap/slow_1p08V_125C}] $cases/energy_pending.txt
} -match glob -output {*must leave*} -result 0

test check-script-missing-log {the script exits 1 on a missing log} -body {
    set status [catch {exec [info nameofexecutable] $root/bench/energy_check.tcl $cases/no_such_log.txt typ_1p20V_25C [makeDirectory energy_check]} message options]
    list $status [string match "*missing bench log*" $message]
} -result {1 1}

test check-script-no-figure {the script exits 1 on a log without the clock figures} -body {
    set status [catch {exec [info nameofexecutable] $root/bench/energy_check.tcl $cases/energy_log.txt typ_1p20V_25C [makeDirectory energy_check]} message options]
    list $status [string match "*has no*_clock_fj*" $message]
} -result {1 1}

cleanupTests
