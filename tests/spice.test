# ngspice runner: logs that show a failed run
source [file join [file dirname [info script]] common.tcl]
source $root/scripts/spice.tcl

test failure-aborted {an aborted transient is a failure, though ngspice names no error} -body {
    spice::failure [views::slurp $cases/spice_log_aborted.txt]
} -match glob -result {*Timestep too small*}

test failure-clean {a clean log shows no failure} -body {
    spice::failure [views::slurp $cases/spice_log_clean.txt]
} -result {}

test failure-error {an error line is a failure} -body {
    spice::failure "Circuit: x\nError: measure delay trig(TARG) : out of interval\n"
} -result {Error: measure delay trig(TARG) : out of interval}

test failure-aborted-only {the aborted line alone is a failure} -body {
    spice::failure "tran simulation(s) aborted\n"
} -result {tran simulation(s) aborted}

test failure-missing-log {a missing log fails} -body {
    views::slurp $cases/no_such_log.txt {ngspice log}
} -returnCodes error -match glob -result {missing ngspice log*}

cleanupTests
