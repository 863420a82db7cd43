# Second simulation of the unresolved bench: pair A 50 ps late at typical
# usage: tclsh bench/unresolved_check.tcl SIGNOFF_LOG FOLDER [LIMIT_PCT]
set root [file normalize [file dirname [info script]]/..]
source $root/char/measure.tcl
source $root/scripts/spice.tcl

namespace eval unresolved {}

# Figures printed as "name = number" in a bench's run log
proc unresolved::figures {path} {
    set text [views::slurp $path {bench log}]
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $text] {
        if {![string is double -strict $value]} {
            error "garbled figure $name = $value in $path"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "no figures in $path"
    }
    return $figures
}

# Peak of QL as a fraction of VDD, from a deck of our own with AH 50 ps after CLKB falls
proc unresolved::simulate {root folder} {
    global env
    set vdd 1.2
    set lines [list "* unresolved pair A, 50 ps late, second simulation"]
    lappend lines ".lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"
    lappend lines ".include $root/build/extracted/sdl_and2_1.spice" ".temp 25"
    lappend lines "xdut AH AL BH BL CLKB QH QL VDD 0 sdl_and2_1"
    lappend lines "vdd VDD 0 $vdd" "cqh QH 0 5f" "cql QL 0 5f"
    lappend lines "vclkb CLKB 0 PWL(0 $vdd 1n $vdd 1.04n 0)"
    lappend lines "vbh BH 0 PWL(0 0 0.2n 0 0.24n $vdd)" "vbl BL 0 0" "val AL 0 0"
    lappend lines "vah AH 0 PWL(0 0 1.07n 0 1.11n $vdd)"
    lappend lines ".option noinit" ".control" "set wr_singlescale" "set wr_vecnames"
    lappend lines "tran 1p 3n" "wrdata ql.txt v(ql)" "quit" ".endc" ".end"
    spice::run $folder [join $lines \n]\n
    set waves [measure::read_wrdata $folder/ql.txt]
    return [expr {[measure::worst [dict get $waves v(ql)]] / $vdd}]
}

# Percentage by which the second simulation departs from the bench
proc unresolved::error_pct {bench simulated} {
    foreach value [list $bench $simulated] {
        if {![string is double -strict $value] || $value <= 0} {
            error "figures must be positive numbers, not '$value'"
        }
    }
    return [expr {100.0 * ($simulated - $bench) / $bench}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh bench/unresolved_check.tcl SIGNOFF_LOG FOLDER \[LIMIT_PCT\]"
        exit 2
    }
    lassign $argv log folder limit
    if {$limit eq ""} {set limit 10}
    if {[catch {
        set figures [unresolved::figures $log]
        if {![dict exists $figures wrong_rail_late50]} {
            error "no wrong_rail_late50 in $log"
        }
        set bench [dict get $figures wrong_rail_late50]
        set simulated [unresolved::simulate $root $folder]
        set error [unresolved::error_pct $bench $simulated]
    } message]} {
        puts stderr "unresolved: $message"
        exit 1
    }
    puts [format "unresolved: QL peak with AH 50 ps late: bench %.3f, second simulation %.3f of VDD, %+.1f%% (limit %.0f%%)" $bench $simulated $error $limit]
    exit [expr {abs($error) > $limit}]
}
