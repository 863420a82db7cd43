# Block timing: path simulation helpers and the report
source [file join [file dirname [info script]] common.tcl]
source $root/block/path_sim.tcl

test spef-caps {wire capacitance of each net, in farads, by its mapped name} -body {
    set caps [path_sim::wire_caps $cases/wires_spef.txt]
    list [format %.2e [dict get $caps A]] [format %.2e [dict get $caps n1]]
} -result {1.50e-15 2.00e-15}

test spef-missing {a missing parasitics file fails} -body {
    path_sim::wire_caps $cases/no_such_spef.txt
} -returnCodes error -match glob -result {missing parasitics*}

test spef-no-unit {parasitics without a capacitance unit fail} -body {
    path_sim::wire_caps $cases/wires_no_unit_spef.txt
} -returnCodes error -match glob -result {*no C_UNIT}

test spef-garbled {a garbled capacitance fails} -body {
    path_sim::wire_caps $cases/wires_garbled_spef.txt
} -returnCodes error -match glob -result {*has capacitance*}

test sta-times {arrivals at the four points of the path} -body {
    path_sim::sta_times $cases/sta_path.rpt
} -result {0.2900 0.4300 0.5500 0.6400}

test sta-short {a path that misses a point fails} -body {
    path_sim::sta_times $cases/sta_path_short.rpt
} -returnCodes error -match glob -result {*passes none of done_x/CMP}

test sta-margins {margins from each CMPG's monitored rail to its CMP, in ps} -body {
    lmap value [path_sim::sta_margins $cases/sta_path_margins.rpt] {
        expr {[string is double $value] ? [format %.1f $value] : $value}
    }
} -result {{stage 1} 72.5 {stage 2} 121.1}

test sta-margins-short {a path that misses a CMPG fails} -body {
    path_sim::sta_margins $cases/sta_path.rpt
} -returnCodes error -match glob -result {*does not pass through done_b}

test error-sense {a later simulation is positive and an earlier one negative} -body {
    list [format %.1f [path_sim::error_pct 0.5 0.6]] [format %.1f [path_sim::error_pct 0.6 0.5]]
} -result {20.0 -16.7}

test error-garbled {a garbled or zero arrival fails} -body {
    list [catch {path_sim::error_pct 0 0.5}] [catch {path_sim::error_pct 0.5 fast}]
} -result {1 1}

test verdict-past {1% past the limit fails, in either order and either sign} -body {
    list [path_sim::verdict {5 -21} 20 0] [path_sim::verdict {-21 5} 20 0] [path_sim::verdict {20 -20} 20 0]
} -result {3 3 0}

test verdict-listed {a listed miss passes} -body {
    path_sim::verdict {38 5} 20 1
} -result 0

test listed-miss {the miss counts as listed only under its own key} -body {
    list [path_sim::listed $cases/pending_listed] [path_sim::listed $cases/pending_unlisted]
} -result {1 0}

test listed-missing {a missing pending list fails} -body {
    path_sim::listed $cases/no_such_pending
} -returnCodes error -match glob -result {missing pending list*}

set scratch [makeDirectory block]

test report-missing-compare {the report fails without the path simulation} -body {
    catch {exec [info nameofexecutable] $root/block/report.tcl $scratch/report.md run $cases/no_such.tcl typ=$cases/sta_path.rpt} message
} -result 1

test report-garbled-sta {the report fails on a timing report with no arrival} -body {
    catch {exec [info nameofexecutable] $root/block/report.tcl $scratch/report.md run $cases/result_garbled.tcl typ=$cases/wires_spef.txt} message
} -result 1

test report-writes {the report holds both methods' figures} -body {
    set compare [makeFile [list limit 20 rows {{{first CMP falls} 0.29 0.40 38.0}} probe {stage_1 BL} peak_ua 59.0 margins {{{stage 1} 72.5 71.4 -1.5}}] compare.tcl $scratch]
    exec [info nameofexecutable] $root/block/report.tcl $scratch/report.md "a test run" $compare typ=$cases/sta_path.rpt
    set in [open $scratch/report.md]
    set text [read $in]
    close $in
    list [string match "*| typ | 0.290 | 0.430 | 0.550 | 0.640 |*" $text] [string match "*| first CMP falls | 0.290 | 0.400 | +38.0% |*" $text] \
        [string match "*| stage 1 | 72 | 71 | -1.5% |*" $text] [string match "*59 uA*" $text]
} -result {1 1 1 1}

test report-no-margins {a path simulation without margins is garbled} -body {
    set compare [makeFile [list limit 20 rows {} probe {stage_1 BL} peak_ua 59.0] old.tcl $scratch]
    catch {exec [info nameofexecutable] $root/block/report.tcl $scratch/report.md run $compare typ=$cases/sta_path.rpt}
} -result 1

removeDirectory block
cleanupTests
