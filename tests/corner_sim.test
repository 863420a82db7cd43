# Corner runs of bench decks: corner, deck, figures and runs
source [file join [file dirname [info script]] common.tcl]
source $root/bench/corner_sim.tcl
set scratch [makeDirectory corner_sim]
set deck [views::slurp $cases/corner_sim_deck.sp]

# Corner

test corner-fast {the fast corner is accepted} -body {
    corner::check_corner ff 1.32 -40
} -result {}

test corner-process {a process the kit has no section for fails} -body {
    corner::check_corner fff 1.32 -40
} -returnCodes error -match glob -result {unknown process 'fff'*}

test corner-supply {a supply of zero, or with its unit, fails} -body {
    list [catch {corner::check_corner ff 0 -40}] [catch {corner::check_corner ff 1.32V -40}] \
        [catch {corner::check_corner ff 1e-3 -40}]
} -result {1 1 0}

test corner-temperature {a temperature just under absolute zero fails} -body {
    list [catch {corner::check_corner ff 1.32 -273.2}] [catch {corner::check_corner ff 1.32 -273.1}] \
        [catch {corner::check_corner ff 1.32 cold}]
} -result {1 0 1}

# Deck

test deck-promised {fixed echo and meas names are promised, names built at run time are not} -body {
    corner::promised $deck
} -result {delay peak settled}

test deck-cells {instantiated cells include one on a continued line} -body {
    corner::instantiated $deck
} -result {inv_test buf_test}

test deck-garbled-instance {an instance line without a cell fails} -body {
    corner::instantiated "* title\nX1 A\n"
} -returnCodes error -match glob -result {garbled instance line*}

test deck-missing {a missing deck fails} -body {
    corner::simulate $root $cases/corner_sim_no_such.sp ff 1.32 -40 $scratch/missing {}
} -returnCodes error -match glob -result {missing bench deck*}

test deck-no-netlist {a cell without an extracted netlist fails} -body {
    corner::extracted $scratch $deck
} -returnCodes error -match glob -result {no extracted netlist of inv_test*}

test deck-wrapper {the wrapper carries the corner and drops the deck's title, models and cell copy} -body {
    set text [corner::wrapper $deck ff 1.32 -40 [list $cases/corner_sim_and2.spice $cases/corner_sim_bad_model.spice]]
    set lines [split $text \n]
    list [string match {* written by bench/corner_sim.tcl} [lindex $lines 0]] \
        [regexp -line {^\.lib \S+/cornerMOSlv\.lib mos_ff$} $text] \
        [regexp -line {^\.temp -40$} $text] [regexp -all -line {^\.param vdd=1\.32$} $text] \
        [regexp -all -line {^\.include .*corner_sim_\w+\.spice$} $text] \
        [regexp {Test input|no/such/models} $text] [regexp -line {^\.subckt inv_test} $text] \
        [regexp -all -line {^\.end$} $text] [lindex $lines end-1]
} -result {1 1 1 2 2 0 1 1 .end}

test deck-wrapper-cell-copy {the deck's own copy of a supplied cell is dropped} -body {
    set netlist [makeFile ".subckt inv_test A Y VDD VSS\nR1 A Y 2k\n.ends\n" inv_test.spice]
    set text [corner::wrapper $deck tt 1.2 25 [list $netlist]]
    list [regexp {R1 A Y 1k} $text] [regexp -line {^\.include .*inv_test\.spice$} $text]
} -result {0 1}

test deck-wrapper-empty-netlist {a netlist without a subcircuit fails} -body {
    set netlist [makeFile "* nothing\n" empty.spice]
    corner::wrapper $deck tt 1.2 25 [list $netlist]
} -returnCodes error -match glob -result {no subcircuit in netlist*}

# Figures

test figures-read {echo and meas figures are read, other ngspice lines are not} -body {
    corner::figures [views::slurp $cases/corner_sim_log.txt]
} -result {peak 0.0812 delay 5.123000e-11 settled 7.96072E-08}

test figures-complete {a log with every promised figure passes} -body {
    corner::require [corner::figures [views::slurp $cases/corner_sim_log.txt]] [corner::promised $deck]
} -result {}

test figures-missing {a promised figure that the log lacks fails} -body {
    corner::require [corner::figures [views::slurp $cases/corner_sim_log_missing.txt]] [corner::promised $deck]
} -returnCodes error -result {missing figure: settled}

test figures-garbled {a figure that is no number fails} -body {
    corner::figures [views::slurp $cases/corner_sim_log_garbled.txt]
} -returnCodes error -result {garbled figure: peak = nan}

test figures-twice {a figure printed twice fails rather than keeping either value} -body {
    corner::figures [views::slurp $cases/corner_sim_log_twice.txt]
} -returnCodes error -result {figure peak printed twice}

test figures-twice-other-order {the smaller value first fails too} -body {
    corner::figures "peak = 0.0812\nsettled = 0.0791\npeak = 0.1412\n"
} -returnCodes error -result {figure peak printed twice}

test figures-none {a log without figures fails} -body {
    corner::figures "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
} -returnCodes error -result {no figures in the run log}

# Runs

test run-foreign-folder {a folder that holds other files is not emptied} -body {
    set folder [makeDirectory foreign]
    makeFile keep $folder/keep.txt
    set status [catch {corner::simulate $root $root/bench/two_loads.sp ff 1.32 -40 $folder {}} message]
    list $status [string match {*holds no earlier run*} $message] [file exists $folder/keep.txt]
} -result {1 1 1}

test run-bad-model {ngspice failing on the netlist fails the run} -body {
    puts "running ngspice on corner_sim_bad_model.spice"
    corner::simulate $root $root/bench/two_loads.sp ff 1.32 -40 $scratch/bad_model [list $cases/corner_sim_bad_model.spice]
} -returnCodes error -match glob -result {ngspice failed*}

# The worst peak comes from the first cases and the worst delay from the last ones, so both orders are met
test run-two-loads {the two-load bench's totals are the worst of its cases} -body {
    puts "running bench/two_loads.sp at ff on corner_sim_and2.spice"
    set figures [corner::simulate $root $root/bench/two_loads.sp ff 1.32 -40 $scratch/two_loads [list $cases/corner_sim_and2.spice]]
    foreach kind {peak settled delay} {
        set $kind [tcl::mathfunc::max {*}[dict values [dict filter $figures key ${kind}_q*]]]
    }
    list [dict size [dict filter $figures key peak_q*]] \
        [expr {abs([dict get $figures low_rail_peak] - $peak) < 1e-6}] \
        [expr {abs([dict get $figures low_rail_settled] - $settled) < 1e-6}] \
        [expr {abs([dict get $figures rise_delay_ps] - $delay * 1e12) < 1e-3}] \
        [expr {[dict get $figures low_rail_bump] >= [dict get $figures low_rail_peak]}] \
        [expr {[dict get $figures peak_qh_b_empty] > [dict get $figures peak_ql_b_high]}] \
        [expr {[dict get $figures delay_ql_b_high] > [dict get $figures delay_qh_b_empty]}]
} -result {6 1 1 1 1 1 1}

test limit-just-over {a figure just over its maximum is reported} -body {
    corner::over {low_rail_peak 0.1001} {low_rail_peak 0.1}
} -result {{low_rail_peak = 0.1001 is over its limit of 0.1}}

test limit-at {a figure at its maximum passes} -body {
    corner::over {low_rail_peak 0.1 other 2} {low_rail_peak 0.1}
} -result {}

test limit-missing {a limit whose figure was not printed fails} -body {
    corner::over {other 0.05} {low_rail_peak 0.1}
} -returnCodes error -match glob -result {no figure low_rail_peak*}

test limit-garbled {a garbled limit fails} -body {
    corner::over {low_rail_peak 0.05} {low_rail_peak 0.1x}
} -returnCodes error -match glob -result {garbled limit*}

cleanupTests
