# Unresolved bench: figures and the second method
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

test figures-twice {a figure printed twice fails rather than keeping the last} -body {
    unresolved::figures $cases/bench_log_twice.txt
} -returnCodes error -match glob -result {figure wrong_rail_late50 printed twice*}

test figures-twice-other-order {the smaller value first fails too} -body {
    unresolved::figures $cases/bench_log_twice_smaller.txt
} -returnCodes error -match glob -result {figure wrong_rail_late50 printed twice*}

test figure-missing {a log without the 50 ps figure fails} -body {
    unresolved::figure [unresolved::figures $cases/bench_log_no_late50.txt] wrong_rail_late50 bench_log_no_late50.txt
} -returnCodes error -result {no wrong_rail_late50 in bench_log_no_late50.txt}

test script-missing-figure {the script exits 1 on a log without the 50 ps figure} -body {
    set status [catch {exec [info nameofexecutable] $root/bench/unresolved_check.tcl $cases/bench_log_no_late50.txt [makeDirectory unresolved_script]} message options]
    list $status [lindex [dict get $options -errorcode] end] [string match "*no wrong_rail_late50*" $message]
} -result {1 1 1}

test script-no-corner {the script exits 1 on a log outside a corner's folder} -body {
    set status [catch {exec [info nameofexecutable] $root/bench/unresolved_check.tcl $cases/bench_log.txt [makeDirectory unresolved_script]} message options]
    list $status [lindex [dict get $options -errorcode] end] [string match "*no corner cases*" $message]
} -result {1 1 1}

# Comparison

test compare-both-senses {the difference keeps its sign, in both orders} -body {
    list [format %.1f [unresolved::error_pct 0.30 0.33]] [format %.1f [unresolved::error_pct 0.33 0.30]]
} -result {10.0 -9.1}

test compare-garbled {a zero or garbled figure fails} -body {
    list [catch {unresolved::error_pct 0 0.3}] [catch {unresolved::error_pct 0.3 x}]
} -result {1 1}

test verdict-inside {9.9% above or below the bench exits 0} -body {
    list [unresolved::verdict [unresolved::error_pct 0.300 0.3297] 10] [unresolved::verdict [unresolved::error_pct 0.300 0.2703] 10]
} -result {0 0}

test verdict-past {10.1% above or below the bench exits 3} -body {
    list [unresolved::verdict [unresolved::error_pct 0.300 0.3303] 10] [unresolved::verdict [unresolved::error_pct 0.300 0.2697] 10]
} -result {3 3}

test verdict-garbled {a garbled difference or limit fails} -body {
    list [catch {unresolved::verdict x 10}] [catch {unresolved::verdict 5 ten}]
} -result {1 1}

# Corners

test corner-read {each corner's own process, supply and temperature} -body {
    list [unresolved::corner $cases/unresolved_limits.toml slow_1p08V_125C] [unresolved::corner $cases/unresolved_limits.toml typ_1p20V_25C]
} -result {{process ss vdd 1.08 temp 125} {process tt vdd 1.2 temp 25}}

test corner-project {the project's typical corner is found} -body {
    dict get [unresolved::corner $root/signoff/sdl.limits.toml typ_1p20V_25C] vdd
} -result 1.2

test corner-unknown {a corner that the limits file lacks fails} -body {
    unresolved::corner $cases/unresolved_limits.toml fast_1p32V_m40C
} -returnCodes error -match glob -result {no corner fast_1p32V_m40C in *}

test corner-twice {a corner listed twice fails} -body {
    unresolved::corner $cases/unresolved_limits.toml twice_1p20V_25C
} -returnCodes error -match glob -result {corner twice_1p20V_25C appears twice*}

test corner-no-vdd {a corner without a supply fails} -body {
    unresolved::corner $cases/corners_no_vdd.toml slow_1p08V_125C
} -returnCodes error -match glob -result {*has no vdd}

test corner-process {a process the kit has no section for fails} -body {
    unresolved::corner $cases/unresolved_limits.toml nokit_1p20V_25C
} -returnCodes error -match glob -result {*has process 'nokit'*}

test corner-garbled-supply {a supply with its unit fails} -body {
    unresolved::corner $cases/unresolved_limits.toml volts_1p20V_25C
} -returnCodes error -match glob -result {*garbled supply '1.2V'}

test corner-missing {a missing limits file fails} -body {
    unresolved::corner $cases/no_such_limits.toml typ_1p20V_25C
} -returnCodes error -match glob -result {missing limits file*}

# Measurement

test deck-timing {AH's edge starts the offset after CLKB's, at the corner's process and supply} -body {
    set deck [unresolved::deck netlist.spice {process ss vdd 1.08 temp 125} 50]
    list [regexp -line {^vclkb CLKB 0 PWL\(0 1.08 1000p 1.08 1040p 0\)$} $deck] \
        [regexp -line {^vah AH 0 PWL\(0 0 1050p 0 1090p 1.08\)$} $deck] \
        [regexp -line {mos_ss$} $deck] [regexp -line {^\.temp 125$} $deck] [regexp {method=gear} $deck]
} -result {1 1 1 1 1}

test measure-waves {AH's offset runs between the 50% points, peaks are fractions of VDD} -body {
    set measured [unresolved::measure [measure::read_wrdata $cases/unresolved_waves.txt] 1.2]
    lmap key {late_ps peak_qh peak_ql end_qh end_ql} {format %.3f [dict get $measured $key]}
} -result {50.000 1.000 0.250 1.000 0.000}

test measure-other-supply {the same waves at a higher supply give smaller fractions} -body {
    format %.3f [dict get [unresolved::measure [measure::read_wrdata $cases/unresolved_waves.txt] 1.5] peak_ql]
} -result 0.200

test measure-no-rail {waves without QL fail} -body {
    unresolved::measure [measure::read_wrdata $cases/unresolved_waves_no_ql.txt] 1.2
} -returnCodes error -result {no v(ql) in the waveforms}

test low-rail-both-orders {the rail that ends low is named, whichever it is} -body {
    list [unresolved::low_rail {end_qh 0.99 end_ql 0.01}] [unresolved::low_rail {end_qh 0.01 end_ql 0.99}]
} -result {ql qh}

test low-rail-past {a high rail at 0.79 or a low rail at 0.11 of VDD fails} -body {
    list [catch {unresolved::low_rail {end_qh 0.79 end_ql 0.01}}] [catch {unresolved::low_rail {end_qh 0.99 end_ql 0.11}}] \
        [catch {unresolved::low_rail {end_qh 0.81 end_ql 0.09}}]
} -result {1 1 0}

test interpolate-between {the value at 50 ps lies on the line between its neighbours} -body {
    format %.4f [unresolved::interpolate {{30 0.12} {45 0.18} {55 0.20} {70 0.25}} 50]
} -result 0.1900

test interpolate-at-point {a point of the sweep is returned as it is} -body {
    format %.4f [unresolved::interpolate {{30 0.12} {45 0.18} {55 0.20}} 45]
} -result 0.1800

test interpolate-outside {a value outside the sweep fails} -body {
    list [catch {unresolved::interpolate {{30 0.12} {45 0.18}} 50}] [catch {unresolved::interpolate {{55 0.20} {70 0.25}} 50}]
} -result {1 1}

test interpolate-order {offsets out of order fail} -body {
    unresolved::interpolate {{30 0.12} {55 0.20} {45 0.18}} 50
} -returnCodes error -match glob -result {points not in rising order*}

test interpolate-garbled {a garbled point or a single point fails} -body {
    list [catch {unresolved::interpolate {{30 0.12} {x 0.18}} 50}] [catch {unresolved::interpolate {{50 0.19}} 50}]
} -result {1 1}

test run-reference {a run with AH resolved early ends with QH high and QL low} -body {
    puts "running the reference case on corner_sim_and2.spice"
    set measured [unresolved::run $cases/corner_sim_and2.spice {process tt vdd 1.2 temp 25} -400 [makeDirectory unresolved_reference]]
    list [format %.0f [dict get $measured late_ps]] [unresolved::low_rail $measured]
} -result {-400 ql}

removeDirectory unresolved_script
removeDirectory unresolved_reference
cleanupTests
