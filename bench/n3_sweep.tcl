# Equaliser N3 size sweep
# usage: tclsh bench/n3_sweep.tcl FOLDER [NETLIST]
set root [file normalize [file dirname [info script]]/..]
source $root/char/measure.tcl
source $root/scripts/spice.tcl

namespace eval n3 {
    variable vdd 1.2
    variable sizes {{0.15 0.13} {0.30 0.13} {0.60 0.13} {0.30 0.26}}
    variable ports {AH AL BH BL CLKB QH QL VDD VSS}

    # overlap cases with CLKB high: input levels of AH AL BH BL
    variable overlaps {
        a_low_b_empty  {0 1 0 0}
        a_low_b_low    {0 1 0 1}
        a_low_b_high   {0 1 1 0}
        a_high_b_low   {1 0 0 1}
        a_high_b_high  {1 0 1 0}
    }

    # equalising cases: inputs that rise during evaluation, named by the node they leave high
    variable splits {
        nql_high {AH BH}
        nqh_high {AH BL}
    }

    # clock and input edges, in ns
    variable evaluate 1.0
    variable inputs_rise 1.3
    variable precharge 3.0
    variable edge 0.05
    variable stop 5.1
    variable band 0.01
    variable marks {0.5 1 2}
}

# Netlist with a new w and l on the equaliser, the one device whose gate is CLKB
# and whose other two terminals are nqh and nql
proc n3::edit {text width length} {
    foreach value [list $width $length] {
        if {![string is double -strict $value] || $value <= 0} {
            error "N3 size must be a positive number of um, not '$value'"
        }
    }

    # join continued lines so that a device is one line
    regsub -all {\n\+} $text { } text
    set lines [split $text \n]
    set found {}
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] >= 5 && [string match -nocase {[xm]*} [lindex $words 0]]} {
            lassign $words name drain gate source
            set ends [lsort [string tolower [list $drain $source]]]
            if {[string equal -nocase $gate CLKB] && $ends eq {nqh nql}} {
                lappend found $index
            }
        }
        incr index
    }
    if {[llength $found] != 1} {
        error "found [llength $found] equalisers (gate CLKB between nqh and nql), not exactly one"
    }

    # replace w= and l=, each of which must appear once
    set line [lindex $lines $found]
    foreach key {w l} value [list $width $length] {
        if {[regsub -all -nocase "(\\s$key=)\\S+" $line "\\1${value}u" line] != 1} {
            error "equaliser line has no single $key=: [string trim [lindex $lines $found]]"
        }
    }
    lset lines $found $line
    return [join $lines \n]
}

# Check that the netlist defines sdl_and2_1 with the ports in the expected order
proc n3::check_ports {text} {
    variable ports
    regsub -all {\n\+} $text { } text
    if {![regexp -line -nocase {^\s*\.subckt\s+sdl_and2_1\s+(.*)$} $text -> found]} {
        error "no subcircuit sdl_and2_1 in the netlist"
    }
    set found [regexp -all -inline {\S+} $found]
    if {[string toupper $found] ne $ports} {
        error "sdl_and2_1 has ports '$found', expected '$ports'"
    }
}

# Input source of a transient case: low, or high from the input edge to the precharge edge
proc n3::input_wave {high} {
    variable vdd
    variable inputs_rise
    variable precharge
    variable edge
    if {!$high} {return 0}
    set up [expr {$inputs_rise + $edge}]
    set down [expr {$precharge + $edge}]
    return "PWL(0 0 ${inputs_rise}n 0 ${up}n $vdd ${precharge}n $vdd ${down}n 0)"
}

# Deck of one N3 size: overlap instances at the operating point, then equalising instances
proc n3::deck {netlist width length} {
    global env
    variable vdd
    variable overlaps
    variable splits
    variable evaluate
    variable precharge
    variable edge
    variable stop
    set lines [list "* N3 at w=$width l=$length um, written by bench/n3_sweep.tcl"]
    lappend lines ".lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"
    lappend lines ".temp 25" [n3::edit $netlist $width $length] "vdd VDD 0 $vdd"

    # overlap instances with CLKB tied high
    foreach {case levels} $overlaps {
        foreach pin {AH AL BH BL} level $levels {
            lappend lines "v${pin}_$case ${pin}_$case 0 [expr {$level * $vdd}]"
        }
        lappend lines "x$case AH_$case AL_$case BH_$case BL_$case VDD QH_$case QL_$case VDD 0 sdl_and2_1"
    }

    # equalising instances, each with its own clock source
    set down [expr {$evaluate + $edge}]
    set up [expr {$precharge + $edge}]
    set clock "PWL(0 $vdd ${evaluate}n $vdd ${down}n 0 ${precharge}n 0 ${up}n $vdd)"
    set saved {}
    foreach {case high} $splits {
        foreach pin {AH AL BH BL} {
            lappend lines "v${pin}_$case ${pin}_$case 0 [n3::input_wave [expr {$pin in $high}]]"
        }
        lappend lines "vck_$case CK_$case 0 $clock"
        lappend lines "x$case AH_$case AL_$case BH_$case BL_$case CK_$case QH_$case QL_$case VDD 0 sdl_and2_1"
        lappend lines "cqh_$case QH_$case 0 2f" "cql_$case QL_$case 0 2f"
        lappend saved v(ck_$case) v(x$case.nqh) v(x$case.nql) i(vck_$case)
    }

    # print each overlap source's current, positive into the source
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "op"
    foreach {case levels} $overlaps {
        foreach pin {AH AL BH BL} {
            set name [string tolower into_${pin}_$case]
            lappend lines "let $name = i(v${pin}_$case)" "echo \"$name = \$&$name\""
        }
    }
    lappend lines "tran 1p ${stop}n" "wrdata waves.txt $saved" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Figures printed as "name = number" in a run log
proc n3::figures {log} {
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $log] {
        if {![string is double -strict $value]} {
            error "garbled figure $name = $value"
        }
        dict set figures $name $value
    }
    return $figures
}

# Overlap current of a case: the sum of the currents into its low input sources
proc n3::overlap {figures case} {
    variable overlaps
    if {![dict exists $overlaps $case]} {
        error "unknown overlap case $case"
    }
    set sum 0.0
    foreach pin {AH AL BH BL} level [dict get $overlaps $case] {
        set name [string tolower into_${pin}_$case]
        if {![dict exists $figures $name]} {
            error "missing figure $name"
        }
        if {$level == 0} {
            set sum [expr {$sum + [dict get $figures $name]}]
        }
    }
    return $sum
}

# Time from start until a waveform last enters the band about zero and stays there
proc n3::settle {times values band start} {
    if {![string is double -strict $band] || $band <= 0} {
        error "band must be a positive number, not '$band'"
    }
    set outside -1
    set count 0
    set index 0
    foreach t $times v $values {
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            error "garbled sample at index $index: $t $v"
        }
        if {$t >= $start} {
            incr count
            if {abs($v) >= $band} {set outside $index}
        }
        incr index
    }
    if {$count == 0} {
        error "no samples after $start"
    }
    if {$outside == [llength $times] - 1} {
        error "the waveform is still outside $band at the end"
    }
    if {$outside < 0} {return 0.0}

    # interpolate the magnitude between the last sample outside and the next
    set t0 [lindex $times $outside]
    set t1 [lindex $times $outside+1]
    set v0 [expr {abs([lindex $values $outside])}]
    set v1 [expr {abs([lindex $values $outside+1])}]
    set at [expr {$t0 + ($v0 - $band) * ($t1 - $t0) / ($v0 - $v1)}]
    return [expr {max($at, $start) - $start}]
}

# Equalising figures of one case from the waveforms: settling time, levels and clock charge
proc n3::equalising {waves case} {
    variable vdd
    variable precharge
    variable edge
    variable band
    variable marks
    foreach name [list v(ck_$case) v(x$case.nqh) v(x$case.nql) i(vck_$case)] {
        if {![dict exists $waves $name]} {
            error "no waveform $name"
        }
    }
    set times [dict get $waves time]
    set nqh [dict get $waves v(x$case.nqh)]
    set nql [dict get $waves v(x$case.nql)]
    set start [measure::cross $times [dict get $waves v(ck_$case)] [expr {$vdd / 2}] rise [expr {($precharge - $edge) * 1e-9}]]
    set difference [lmap high $nqh low $nql {expr {$high - $low}}]

    # node levels and their split just before the precharge edge
    set result [dict create]
    dict set result split [measure::at $times $difference [expr {$precharge * 1e-9}]]
    dict set result settle [n3::settle $times $difference $band $start]
    foreach mark $marks {
        set when [expr {$start + $mark * 1e-9}]
        dict set result nqh_$mark [measure::at $times $nqh $when]
        dict set result nql_$mark [measure::at $times $nql $when]
    }

    # charge from the clock source over the rising edge and 100 ps after, over VDD
    set current [lmap value [dict get $waves i(vck_$case)] {expr {-$value}}]
    set from [expr {$precharge * 1e-9}]
    set to [expr {($precharge + $edge + 0.1) * 1e-9}]
    dict set result clock_cap [expr {[measure::integrate $times $current $from $to] / $vdd}]
    return $result
}

# Run one size in its own folder and return its figures
proc n3::run_size {netlist folder width length} {
    variable overlaps
    variable splits
    set log [spice::run $folder [n3::deck $netlist $width $length]]
    set figures [n3::figures $log]
    set result [dict create]
    foreach {case levels} $overlaps {
        dict set result overlap_$case [n3::overlap $figures $case]
    }
    set waves [measure::read_wrdata $folder/waves.txt]
    foreach {case high} $splits {
        dict set result $case [n3::equalising $waves $case]
    }
    return $result
}

# Table row of one size: overlap with A low and B empty, time to the band and
# the mean node level at each mark for both cases, and the CLKB charge
proc n3::row {width length result} {
    variable splits
    variable marks
    set cells [list $width $length [format %.1f [expr {[dict get $result overlap_a_low_b_empty] * 1e6}]]]
    foreach {case high} $splits {
        lappend cells [format %.0f [expr {[dict get $result $case settle] * 1e12}]]
    }
    foreach {case high} $splits {
        set levels [lmap mark $marks {
            set figures [dict get $result $case]
            format %.3f [expr {([dict get $figures nqh_$mark] + [dict get $figures nql_$mark]) / 2}]
        }]
        lappend cells [join $levels {, }]
    }
    set case [lindex $splits 0]
    lappend cells [format %.2f [expr {[dict get $result $case clock_cap] * 1e15}]]
    return "| [join $cells { | }] |"
}

# Run every size, print its figures as it goes, then the table rows
proc n3::sweep {netlist_path folder} {
    variable sizes
    variable overlaps
    variable splits
    variable marks
    set netlist [views::slurp $netlist_path {extracted netlist}]
    n3::check_ports $netlist

    # find the equaliser once before any run
    n3::edit $netlist 0.30 0.13
    set rows {}
    foreach size $sizes {
        lassign $size width length
        set name w${width}_l$length
        puts "n3_sweep: N3 w=$width l=$length um in $folder/$name"
        set result [n3::run_size $netlist $folder/$name $width $length]
        foreach {case levels} $overlaps {
            puts [format "  overlap %-14s %6.2f uA" $case [expr {[dict get $result overlap_$case] * 1e6}]]
        }
        foreach {case high} $splits {
            set figures [dict get $result $case]
            set levels [lmap mark $marks {
                format "%g ns %.4f/%.4f V" $mark [dict get $figures nqh_$mark] [dict get $figures nql_$mark]
            }]
            puts [format "  %-9s split %+.3f V, within 10 mV after %.1f ps, nqh/nql at %s, CLKB %.2f fF" \
                $case [dict get $figures split] [expr {[dict get $figures settle] * 1e12}] \
                [join $levels {, }] [expr {[dict get $figures clock_cap] * 1e15}]]
        }
        lappend rows [n3::row $width $length $result]
    }
    puts "n3_sweep: table rows"
    puts [join $rows \n]
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh bench/n3_sweep.tcl FOLDER \[NETLIST\]"
        exit 2
    }
    lassign $argv folder netlist
    if {$netlist eq ""} {set netlist $root/build/extracted/sdl_and2_1.spice}
    if {[catch {n3::sweep $netlist [file normalize $folder]} message]} {
        puts stderr "n3_sweep: $message"
        exit 1
    }
}
