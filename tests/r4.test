# Liberty delay against signoff's own deck
source [file join [file dirname [info script]] common.tcl]
source $root/char/r4.tcl

set report $cases/report_r4.json

# Error of one item, rounded for comparison
proc item_error {report name} {
    lassign [r4::item_values $report $name] table simulated
    format %.2f [r4::error_pct $table $simulated]
}

test r4-within {the measured case lies inside 1%} -body {
    item_error $report x/typ/delay/CLKB-QH/rise
} -result 0.73

test r4-at-limit {a table exactly 1% slow sits at the limit, both senses} -body {
    list [item_error $report x/typ/delay/CLKB-QL/rise] [item_error $report x/typ/delay/CLKB-QL/fall]
} -result {1.00 -1.00}

test r4-past {1.1% slow is past the limit} -body {
    expr {abs([item_error $report x/typ/delay/CLK-CMP/rise]) > 1.0}
} -result 1

test r4-range {a range is compared with its slowest end, in either order} -body {
    list [item_error $report x/slow/delay/CLKB-QH/rise] [item_error $report x/slow/delay/CLKB-QL/rise]
} -result {0.00 0.00}

test r4-unparsed {an item without numbers fails} -body {
    r4::item_values $report x/slow/delay/CLK-CMP/fall
} -returnCodes error -match glob -result {unparsed arcs item*}

test r4-no-item {an item that is not in the report fails} -body {
    r4::item_values $report x/typ/delay/CLKB-QH/fall
} -returnCodes error -match glob -result {*has no arcs item*}

test r4-missing {a missing report fails} -body {
    r4::item_values $cases/no_such_report.json x/typ/delay/CLKB-QH/rise
} -returnCodes error -match glob -result {missing signoff report*}

test r4-garbled {a garbled report fails} -body {
    r4::item_values $cases/report_garbled.json x/typ/delay/CLKB-QH/rise
} -returnCodes error -match glob -result {garbled signoff report*}

test r4-zero {a simulated delay of zero fails} -body {
    r4::error_pct 1.0 0
} -returnCodes error -match glob -result {*must be positive*}

test r4-command {the command exits non-zero past the limit and zero inside it} -body {
    set inside [catch {exec [info nameofexecutable] $root/char/r4.tcl $report x/typ/delay/CLKB-QH/rise}]
    set past [catch {exec [info nameofexecutable] $root/char/r4.tcl $report x/typ/delay/CLK-CMP/rise}]
    list $inside $past
} -result {0 1}

cleanupTests
