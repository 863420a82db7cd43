# Simulate the library block's SDL path in ngspice as a second method beside OpenSTA
# usage: tclsh block/path_sim.tcl RESULTS STA_REPORT FOLDER PENDING [LIMIT_PCT]
# Exits 1 when it cannot run, 3 when a point is past the limit, and 0 when every
# point is inside it or the miss stands in the pending list under block:path_sim.
set root [file normalize [file dirname [info script]]/..]
source $root/scripts/netlist.tcl
source $root/char/measure.tcl
source $root/scripts/spice.tcl

namespace eval path_sim {
    # points of the path, the pins that STA reports at each and the nets simulated
    variable points {
        {first CMP falls} {done_b/CMP} CMP1 fall
        {stage 1 resolves} {stage_1/QH stage_1/QL} XL rise
        {second CMP falls} {done_x/CMP} CMP2 fall
        {stage 2 resolves} {stage_2/QH stage_2/QL} ZL rise
    }

    # the input pin whose current is recorded through a 0 V source
    variable probe {stage_1 BL}

    # completion margins: each stage's CMP against the rails of its input pairs
    # that rise for A = 1, B = 0, C = 1
    variable margins {
        {stage 1} CMP1 {AH BL}
        {stage 2} CMP2 {XL CH}
    }
}

# Port order of every subcircuit in a SPICE file: dict name -> ports
proc path_sim::ports {path} {
    set text [views::slurp $path netlist]
    set found [dict create]
    foreach {line name ports} [regexp -all -inline -nocase -line {^\.subckt\s+(\S+)\s+(.*)$} $text] {
        dict set found $name [regexp -all -inline {\S+} $ports]
    }
    return $found
}

# Wire capacitance of every net of a SPEF file, in farads
proc path_sim::wire_caps {path} {
    set text [views::slurp $path parasitics]
    if {![regexp -line {^\*C_UNIT\s+([0-9.]+)\s+(PF|FF)\s*$} $text -> scale unit]} {
        error "garbled parasitics: $path has no C_UNIT"
    }
    set factor [expr {$scale * ($unit eq "PF" ? 1e-12 : 1e-15)}]
    set names [dict create]
    foreach {line index name} [regexp -all -inline -line {^(\*\d+)\s+(\S+)\s*$} $text] {
        dict set names $index $name
    }
    set caps [dict create]
    foreach {line net total} [regexp -all -inline -line {^\*D_NET\s+(\S+)\s+(\S+)\s*$} $text] {
        if {![string is double -strict $total]} {
            error "garbled parasitics: net $net has capacitance '$total'"
        }
        if {[dict exists $names $net]} {set net [dict get $names $net]}
        dict set caps $net [expr {$total * $factor}]
    }
    if {[dict size $caps] == 0} {
        error "garbled parasitics: $path has no D_NET"
    }
    return $caps
}

# Arrival times in ns of the path points from an OpenSTA report
proc path_sim::sta_times {path} {
    variable points
    set text [views::slurp $path {timing report}]
    set times {}
    foreach {label pins net edge} $points {
        set time ""
        foreach pin $pins {
            if {[regexp "(\[0-9.\]+)\\s+\[v^\]\\s+[string map {/ \\/} $pin]\\s" $text -> time]} break
        }
        if {$time eq ""} {
            error "$path: the path passes none of $pins"
        }
        lappend times $time
    }
    return $times
}

# Completion margins in ps from an OpenSTA report: each CMPG's CMP against the rail it monitors
proc path_sim::sta_margins {path} {
    set text [views::slurp $path {timing report}]
    set margins {}
    foreach {label cmpg} {{stage 1} done_b {stage 2} done_x} {
        if {![regexp "(\[0-9.\]+)\\s+\\^\\s+$cmpg/Q\[HL\]\\s" $text -> rail]
                || ![regexp "(\[0-9.\]+)\\s+v\\s+$cmpg/CMP\\s" $text -> cmp]} {
            error "$path: the path does not pass through $cmpg"
        }
        lappend margins $label [expr {($cmp - $rail) * 1000.0}]
    }
    return $margins
}

# Percentage by which the simulation departs from STA, failing on a garbled pair
proc path_sim::error_pct {sta simulated} {
    foreach value [list $sta $simulated] {
        if {![string is double -strict $value] || $value <= 0} {
            error "arrival times must be positive numbers, not '$value'"
        }
    }
    return [expr {100.0 * ($simulated - $sta) / $sta}]
}

# Write and run the deck; returns the simulated arrival times in ns and the probe's peak in uA
proc path_sim::simulate {root results folder} {
    variable points
    global env
    set kit $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    set ports [path_sim::ports $kit]
    foreach cell {sdl_and2_1 sdl_cmpg_1} {
        set ports [dict merge $ports [path_sim::ports $root/build/extracted/$cell.spice]]
    }
    set instances [netlist::load $root/block/library.v library]
    set caps [path_sim::wire_caps $results/6_final.spef]

    set lines [list "* library block path at typical, second method beside OpenSTA"]
    lappend lines ".lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"
    lappend lines ".include $kit"
    foreach cell {sdl_and2_1 sdl_cmpg_1} {lappend lines ".include $root/build/extracted/$cell.spice"}
    lappend lines ".temp 25" "vvdd VDD 0 1.2" "vvss VSS 0 0"

    # reset, load A=1 B=0 C=1 as CLK falls at 1 ns, evaluate as CLK rises at 3 ns (50 ps edges)
    lappend lines "vrst RST_N 0 PWL(0 0 0.5n 0 0.5833n 1.2)"
    lappend lines "vclk CLK 0 PWL(0 1.2 1n 1.2 1.0833n 0 3n 0 3.0833n 1.2)"
    lappend lines "va A 0 1.2" "vb B 0 0" "vc C 0 1.2"
    lassign $path_sim::probe probe_instance probe_pin
    dict for {name instance} $instances {
        set type [dict get $instance type]
        if {![dict exists $ports $type]} {
            error "no subcircuit for $type"
        }
        set nodes {}
        foreach port [dict get $ports $type] {
            if {$port in {VDD VSS}} {
                lappend nodes $port
            } elseif {$name eq $probe_instance && $port eq $probe_pin} {
                set net [dict get $instance pins $port]
                lappend nodes ${net}_probe
                lappend lines "vprobe $net ${net}_probe 0"
            } elseif {[dict exists $instance pins $port]} {
                lappend nodes [dict get $instance pins $port]
            } else {
                error "$name has no connection for $type port $port"
            }
        }
        lappend lines "x$name [join $nodes] $type"
    }
    dict for {net cap} $caps {
        if {$net in {VDD VSS}} continue
        lappend lines "cwire_$net $net 0 $cap"
    }
    lappend lines "cload_yh YH 0 5f" "cload_yl YL 0 5f"
    lappend lines ".option noinit klu method=gear reltol=1e-3"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "tran 1p 5n"
    set vectors [list v(clk)]
    foreach {label pins net edge} $points {lappend vectors v([string tolower $net])}
    foreach {label cmp rails} $path_sim::margins {
        foreach rail $rails {lappend vectors v([string tolower $rail])}
    }
    lappend vectors i(vprobe)
    lappend lines "wrdata path.txt [join $vectors]" "quit" ".endc" ".end"

    spice::run $folder [join $lines \n]\n

    # arrivals from CLK's rising 50% point
    set waves [measure::read_wrdata $folder/path.txt]
    set times [dict get $waves time]
    set start [measure::cross $times [dict get $waves v(clk)] 0.6 rise 2.5e-9]
    set arrivals {}
    foreach {label pins net edge} $points {
        set at [measure::cross $times [dict get $waves v([string tolower $net])] 0.6 $edge $start]
        lappend arrivals [expr {($at - $start) * 1e9}]
    }

    # largest current into the probed pin after the edge, in uA
    set peak [measure::worst [lmap t $times i [dict get $waves i(vprobe)] {
        expr {$t >= $start ? abs($i) * 1e6 : [continue]}
    }]]

    # margin of each stage, in ps: its CMP falling after the last of its pairs resolved
    set margins {}
    foreach {label cmp rails} $path_sim::margins {
        set last [measure::worst [lmap rail $rails {
            measure::cross $times [dict get $waves v([string tolower $rail])] 0.6 rise $start
        }]]
        set fall [measure::cross $times [dict get $waves v([string tolower $cmp])] 0.6 fall $start]
        lappend margins $label [expr {($fall - $last) * 1e12}]
    }
    return [list $arrivals $peak $margins]
}

# Exit code for a set of differences in percent: 0 inside the limit or a listed miss, 3 past it
proc path_sim::verdict {errors limit listed} {
    set worst [measure::worst [lmap error $errors {expr {abs($error)}}]]
    if {$worst <= $limit || $listed} {return 0}
    return 3
}

# True when the pending list holds the miss
proc path_sim::listed {pending} {
    set text [views::slurp $pending {pending list}]
    return [regexp -line {^block:path_sim\s+\S} $text]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4 || [llength $argv] > 5} {
        puts stderr "usage: tclsh block/path_sim.tcl RESULTS STA_REPORT FOLDER PENDING \[LIMIT_PCT\]"
        exit 2
    }
    lassign $argv results report folder pending limit
    if {$limit eq ""} {set limit 20}
    if {[catch {
        set sta [path_sim::sta_times $report]
        set sta_margins [path_sim::sta_margins $report]
        lassign [path_sim::simulate $root $results $folder] simulated peak margins
        set listed [path_sim::listed $pending]
    } message]} {
        puts stderr "path_sim: $message"
        exit 1
    }
    set errors {}
    set rows {}
    foreach {label pins net edge} $path_sim::points sta_time $sta sim_time $simulated {
        set error [path_sim::error_pct $sta_time $sim_time]
        lappend errors $error
        puts [format "path_sim: %-18s OpenSTA %.3f ns, ngspice %.3f ns, %+.1f%%" $label $sta_time $sim_time $error]
        lappend rows [list $label $sta_time $sim_time $error]
    }
    puts [format "path_sim: peak current into %s/%s %.1f uA" {*}$path_sim::probe $peak]
    set margin_rows {}
    foreach {label margin} $margins {label sta_margin} $sta_margins {
        set error [path_sim::error_pct $sta_margin $margin]
        lappend errors $error
        lappend margin_rows [list $label $sta_margin $margin $error]
        puts [format "path_sim: %s completion margin: OpenSTA %.1f ps, ngspice %.1f ps, %+.1f%%" $label $sta_margin $margin $error]
    }
    set out [open $folder/compare.tcl w]
    puts $out [list limit $limit rows $rows probe $path_sim::probe peak_ua $peak margins $margin_rows]
    close $out
    set worst [measure::worst [lmap error $errors {expr {abs($error)}}]]
    puts [format "path_sim: worst difference %.1f%% (limit %.0f%%)" $worst $limit]
    if {$worst > $limit && $listed} {
        puts "path_sim: past the limit, a listed miss (block:path_sim in $pending)"
    }
    exit [path_sim::verdict $errors $limit $listed]
}
