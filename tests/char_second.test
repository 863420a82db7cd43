# Second methods: the comparison, the Liberty reader and the ngspice results
source [file join [file dirname [info script]] common.tcl]
source $root/char/second.tcl

set scratch [makeDirectory char_second]
set small [second::parse_liberty [views::slurp $cases/char_small.lib]]
set cell [second::child $small cell cellx]

# Bounds, ours above and below theirs

test judge-at-bound {a ratio of exactly the bound passes either way} -body {
    list [second::judge 1.05 1.0 1.05] [lindex [second::judge 1.0 1.05 1.05] 1]
} -match glob -result {{1.05* pass} pass}

test judge-past-above {ours just above the bound fails} -body {
    lindex [second::judge 1.0501 1.0 1.05] 1
} -result fail

test judge-past-below {ours just below the inverse bound fails} -body {
    lindex [second::judge 1.0 1.0501 1.05] 1
} -result fail

test judge-inside-below {ours just inside the inverse bound passes} -body {
    lindex [second::judge 1.0 1.0499 1.05] 1
} -result pass

test judge-factor-two {a factor of 2 fails the widest bound, capacitance's 1.3, either way} -body {
    list [lindex [second::judge 2.0 1.0 1.3] 1] [lindex [second::judge 1.0 2.0 1.3] 1]
} -result {fail fail}

test judge-swapped-edge {rise and fall power swapped fail against sdl_and2_1's figures} -body {
    list [lindex [second::judge 0.629 10.42 1.05] 1] [lindex [second::judge 10.42 0.629 1.05] 1]
} -result {fail fail}

test judge-garbled {a figure that is no number fails} -body {
    second::judge 0.01 nan 1.05
} -returnCodes error -match glob -result {garbled number to compare: 'nan'}

test judge-missing {an empty figure fails} -body {
    second::judge {} 0.01 1.05
} -returnCodes error -match glob -result {garbled number to compare: ''}

test judge-not-positive {a zero figure fails} -body {
    second::judge 0.01 0 1.05
} -returnCodes error -match glob -result {*must be positive*}

test judge-bound-under-one {a bound under 1 fails} -body {
    second::judge 1.0 1.0 0.95
} -returnCodes error -match glob -result {a bound is a factor of at least 1*}

# Liberty reader

test liberty-entry {a table entry reads by row and column, over continued lines} -body {
    list [second::entry [second::power $cell Y CLK rise_power] 1 1] [second::entry [second::power $cell Y CLK fall_power] 0 2]
} -result {0.022 0.0013}

test liberty-attribute {a pin's capacitance reads} -body {
    second::attribute [second::child $cell pin A] capacitance
} -result 0.00249

test liberty-related {the power table of another related pin is its own} -body {
    second::entry [second::power $cell Y A fall_power] 0 0
} -result 0.5

test liberty-garbled-entry {a table entry that is no number fails} -body {
    second::entry [second::power $cell Y A fall_power] 1 2
} -returnCodes error -match glob -result {Liberty fall_power has no number at row 1, column 2}

test liberty-entry-outside {an entry past the table fails} -body {
    second::entry [second::power $cell Y CLK rise_power] 2 0
} -returnCodes error -match glob -result {*has no number at row 2*}

test liberty-no-related {a related pin without power fails} -body {
    second::power $cell Y B rise_power
} -returnCodes error -match glob -result {Liberty has no internal_power of Y related to B}

test liberty-no-pin {a missing pin fails} -body {
    second::child $cell pin Z
} -returnCodes error -match glob -result {Liberty has no pin (Z) in cell (cellx)}

test liberty-unclosed {a group that is not closed fails} -body {
    second::parse_liberty [views::slurp $cases/char_lib_unclosed.lib]
} -returnCodes error -match glob -result {garbled Liberty: a group is not closed}

test liberty-no-semicolon {an attribute without its semicolon fails} -body {
    second::parse_liberty [views::slurp $cases/char_lib_no_semicolon.lib]
} -returnCodes error -match glob -result {garbled Liberty: attribute area does not end with ;}

test liberty-missing {the comparison fails without the typical Liberty} -body {
    second::compare_all $scratch $scratch/out
} -returnCodes error -match glob -result {missing limits file*}

test liberty-missing-lib {the comparison fails without the typical Liberty, limits present} -setup {
    file mkdir $scratch/signoff
    file copy -force $root/signoff/sdl.limits.toml $scratch/signoff/
} -body {
    second::compare_all $scratch $scratch/out
} -returnCodes error -match glob -result {missing Liberty:*sdl_typ_1p20V_25C.lib}

# Results in the ngspice log

test results-read {echoed results read by name} -body {
    second::results "result q_eval -1.2E-14\nresult i_eval -3E-08\n" {q_eval i_eval}
} -result {q_eval -1.2E-14 i_eval -3E-08}

test results-missing {a missing result fails} -body {
    second::results "result q_eval -1.2E-14\n" {q_eval i_eval}
} -returnCodes error -match glob -result {no result i_eval*}

test results-garbled {a result that ngspice could not measure fails} -body {
    second::results "result q_eval nan\n" {q_eval}
} -returnCodes error -match glob -result {no result q_eval*}

# Report

test report-counts {the report counts failed rows and says it was generated} -body {
    set rows [list {"a (pJ)" 1.0 1.0 1.0 1.05 pass} {"b (pJ)" 2.0 1.0 2.0 1.05 fail}]
    set failed [second::report $scratch $rows]
    list $failed [lindex [split [views::slurp $scratch/compare.tcl] \n] 0]
} -result {1 {# Generated by char/second.tcl: characteriser against a second method at typ_1p20V_25C}}

cd $root
removeDirectory char_second
cleanupTests
