# Width bench: extracted widths against the sizing script
source [file join [file dirname [info script]] common.tcl]
source $root/bench/width.tcl

# Totals and error of one case file, read as sdl_and2_1
proc width_case {name} {
    set extracted [width::totals [width::extracted $::cases/width_$name.spice sdl_and2_1]]
    set sized [width::totals [width::sized sdl_and2_1]]
    return [list $extracted [width::error_pct $extracted $sized]]
}

# Sum sdl_and2_1 by hand: NMOS 4 x 0.64 (N1 N2 N4 N5) + 0.30 (N3) + 4 x 0.64 (tree) = 5.42,
# PMOS 1.68 (P1) + 2 x 0.84 (P2 P5) + 2 x 0.30 (P3 P4) = 3.96
test hand-sum {the sizing script of sdl_and2_1 sums to the hand figures} -body {
    set sized [width::totals [width::sized sdl_and2_1]]
    lmap key {nmos_um pmos_um total_um nmos_count pmos_count} {
        format %.2f [dict get $sized $key]
    }
} -result {5.42 3.96 9.38 9.00 6.00}

test exact {a netlist as sized has no error} -body {
    lassign [width_case and2] totals error
    list [format %.2f [dict get $totals total_um]] $error
} -result {9.38 0.0}

test over-limit {0.06 um more on one NMOS is 1.1 %, just past the 1 % row} -body {
    format %.3f [lindex [width_case nmos_over] 1]
} -result 1.107

test under-limit {0.05 um more is 0.92 %, just inside the row} -body {
    format %.3f [lindex [width_case nmos_under] 1]
} -result 0.923

test pmos-over {0.045 um more on one PMOS is 1.14 % of the PMOS total} -body {
    format %.3f [lindex [width_case pmos_over] 1]
} -result 1.136

test swapped-type {a restorer read as NMOS shows as a PMOS error, though the total agrees} -body {
    format %.2f [lindex [width_case swapped_type] 1]
} -result 7.58

test missing-finger {a missing header finger shows in the error and the count} -body {
    lassign [width_case missing_finger] totals error
    list [dict get $totals pmos_count] [format %.2f $error]
} -result {5 21.21}

test worst-order {the worst error is the larger whichever type carries it} -body {
    set sized [dict create nmos_um 1.0 pmos_um 1.0 total_um 2.0]
    set first [width::error_pct [dict create nmos_um 1.05 pmos_um 1.02 total_um 2.07] $sized]
    set second [width::error_pct [dict create nmos_um 1.02 pmos_um 1.05 total_um 2.07] $sized]
    list [format %.1f $first] [format %.1f $second]
} -result {5.0 5.0}

test worst-cells-order {the worst over cells is the larger in either order} -setup {
    set folder [makeDirectory width_order]
    file copy -force $cases/width_nmos_over.spice $folder/sdl_and2_1.spice
    file copy -force $cases/width_and2.spice $folder/sdl_xor2_1.spice
    set text [views::slurp $folder/sdl_xor2_1.spice]
    set out [open $folder/sdl_xor2_1.spice w]
    puts -nonewline $out [string map {sdl_and2_1 sdl_xor2_1} $text]
    close $out
} -body {
    set first [dict get [width::figures $folder {sdl_and2_1 sdl_xor2_1}] worst_error_pct]
    set second [dict get [width::figures $folder {sdl_xor2_1 sdl_and2_1}] worst_error_pct]
    list [format %.3f $first] [format %.3f $second]
} -cleanup {
    removeDirectory width_order
} -result {1.107 1.107}

test source-signoff {a cell in signoff's netlist is read there, another from the folder} -setup {
    set saved [array get ::env SIGNOFF_NETLIST]
    set ::env(SIGNOFF_NETLIST) $cases/width_and2.spice
} -body {
    list [file tail [width::source /nowhere sdl_and2_1]] [width::source /nowhere sdl_xor2_1]
} -cleanup {
    unset ::env(SIGNOFF_NETLIST)
    array set ::env $saved
} -result {width_and2.spice /nowhere/sdl_xor2_1.spice}

test missing-file {a missing netlist fails} -body {
    width::extracted $cases/no_such.spice sdl_and2_1
} -returnCodes error -match glob -result {missing extracted netlist*}

test no-subckt {a netlist without the cell fails} -body {
    width::extracted $cases/width_and2.spice sdl_xor2_1
} -returnCodes error -match glob -result {*no subcircuit sdl_xor2_1}

foreach {name pattern} {
    no_ends {*has no .ends}
    empty {*has no devices}
    unknown_model {*unknown model 'sg13_hv_nmos'}
    no_width {*has no width}
    garbled_width {garbled size*}
    multiplier {*has a multiplier*}
    resistor {*unexpected line*}
} {
    test garbled-$name "a case with $name fails" -body {
        width::extracted $cases/width_$name.spice sdl_and2_1
    } -returnCodes error -match glob -result $pattern
}

test no-sizing {a cell without sizing entry fails} -body {
    width::sized sdl_none_1
} -returnCodes error -result {sdl_none_1 has no entry in the sizing script}

test no-cells {an empty cell list fails} -body {
    width::figures $cases {}
} -returnCodes error -result {no cells to measure}

test script-fails {the script exits 1 on a folder without netlists} -body {
    set status [catch {exec [info nameofexecutable] $root/bench/width.tcl [makeDirectory width_empty]} message]
    list $status [string match "*missing extracted netlist*" $message]
} -result {1 1}

cleanupTests
