# Unresolved bench: figures and the second simulation's comparison
source [file join [file dirname [info script]] common.tcl]
source $root/bench/unresolved_check.tcl

test figures-read {figures come from name = number lines only} -body {
    set figures [unresolved::figures $cases/bench_log.txt]
    list [dict size $figures] [dict get $figures wrong_rail_late50]
} -result {2 0.33931}

test figures-missing {a missing log fails} -body {
    unresolved::figures $cases/no_such_log.txt
} -returnCodes error -match glob -result {missing bench log*}

test figures-garbled {a figure that is no number fails} -body {
    unresolved::figures $cases/bench_log_garbled.txt
} -returnCodes error -match glob -result {garbled figure*}

test figures-empty {a log without figures fails} -body {
    unresolved::figures $cases/bench_log_empty.txt
} -returnCodes error -match glob -result {no figures*}

test compare-both-senses {the difference keeps its sign, in both orders} -body {
    list [format %.1f [unresolved::error_pct 0.30 0.33]] [format %.1f [unresolved::error_pct 0.33 0.30]]
} -result {10.0 -9.1}

test compare-past {a second simulation 11% off is past the 10% limit} -body {
    expr {abs([unresolved::error_pct 0.30 0.333]) > 10}
} -result 1

test compare-garbled {a zero or garbled figure fails} -body {
    list [catch {unresolved::error_pct 0 0.3}] [catch {unresolved::error_pct 0.3 x}]
} -result {1 1}

cleanupTests
