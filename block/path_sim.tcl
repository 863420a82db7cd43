# Simulate the library block's SDL path in ngspice as a second method beside OpenSTA
# usage: tclsh block/path_sim.tcl RESULTS STA_REPORT FOLDER PENDING [LIMIT_PCT]
# Exits 1 when it cannot run, 3 when a point is past the limit, and 0 when every
# point is inside it or the miss stands in the pending list under block:path_sim.
set root [file normalize [file dirname [info script]]/..]
source $root/scripts/netlist.tcl
source $root/char/measure.tcl
source $root/scripts/spice.tcl

namespace eval path_sim {
    # points of the path: the pins that STA may report there, the rails whose rise
    # picks the cycle that the point is measured in, and the edge
    variable points {
        {first CMP falls}  {done_b/CMP}            {done_b/QH done_b/QL}   fall
        {stage 1 resolves} {stage_1/QH stage_1/QL} {stage_1/QH stage_1/QL} rise
        {second CMP falls} {done_x/CMP}            {done_x/QH done_x/QL}   fall
        {stage 2 resolves} {stage_2/QH stage_2/QL} {stage_2/QH stage_2/QL} rise
    }

    # register inputs of each cycle; between them every rail of the path rises once
    variable vectors {
        {A 1 B 0 C 1}
        {A 1 B 1 C 1}
    }

    # the input pin whose current is recorded through a 0 V source
    variable probe {stage_1 BL}

    # precharge pin and outputs of the probed cell, for its copy held in precharge
    variable precharge CLKB
    variable outputs {QH QL}

    # corner of the simulation, whose Liberty the report reads
    variable corner typ_1p20V_25C

    # completion margins: each stage and the CMPG that clocks it, timed in every cycle
    # on the rails that rise there
    variable margins {
        {stage 1} done_b stage_1
        {stage 2} done_x stage_2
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

# The one pin of a list that a report's path passes, and its arrival in ns
proc path_sim::passed {text pins path} {
    set hits {}
    foreach pin $pins {
        if {[regexp "(\[0-9.\]+)\\s+\[v^\]\\s+[string map {/ \\/} $pin]\\s" $text -> time]} {
            lappend hits [list $pin $time]
        }
    }
    if {[llength $hits] == 0} {
        error "$path: the path passes none of $pins"
    }
    if {[llength $hits] > 1} {
        error "$path: the path passes [join [lmap hit $hits {lindex $hit 0}] { and }]"
    }
    return [lindex $hits 0]
}

# Arrival in ns, pin and rail of each path point from an OpenSTA report
proc path_sim::sta_path {path} {
    variable points
    set text [views::slurp $path {timing report}]
    set found {}
    foreach {label pins rails edge} $points {
        lassign [path_sim::passed $text $pins $path] pin time
        set rail [lindex [path_sim::passed $text $rails $path] 0]
        lappend found [list $time $pin $rail]
    }
    return $found
}

# The project's own cells that the block instantiates, each once
proc path_sim::project_cells {instances} {
    set cells {}
    dict for {name instance} $instances {
        set type [dict get $instance type]
        if {[string match sdl_* $type]} {lappend cells $type}
    }
    return [lsort -unique $cells]
}

# Net on an instance pin of the block, such as stage_1/QL
proc path_sim::net {instances pin} {
    lassign [split $pin /] name port
    if {![dict exists $instances $name pins $port]} {
        error "the block has no pin $pin"
    }
    return [dict get $instances $name pins $port]
}

# Completion arrivals in ns from an OpenSTA report: dict kind -> pin -> time, where kind
# is arrival (a rail input rising) or completion (a CMP falling through one CMPG rail)
proc path_sim::sta_arrivals {path} {
    set text [views::slurp $path {timing report}]
    if {![regexp -line -indices {^Completion arrivals\s*$} $text heading]} {
        error "$path has no completion arrivals"
    }
    set found [dict create arrival {} completion {}]
    foreach line [split [string range $text [lindex $heading 1]+1 end] \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^(arrival|completion)\s+(\S+)\s+(\S+)\s*$} $line -> kind pin time]} {
            error "$path: unparsed line '$line'"
        }
        if {![string is double -strict $time] || $time <= 0} {
            error "$path: garbled time '$time' for $pin"
        }
        if {[dict exists $found $kind $pin]} {
            error "$path: $kind of $pin twice"
        }
        dict set found $kind $pin $time
    }
    if {[dict size [dict get $found completion]] == 0} {
        error "$path has no completion arrivals"
    }
    return $found
}

# Margin in ps that OpenSTA gives: the CMP's fall through one rail of its CMPG
# after the latest of the stage's input pins
proc path_sim::sta_margin {arrivals rail pins} {
    if {![dict exists $arrivals completion $rail]} {
        error "OpenSTA gives no completion through $rail"
    }
    set times {}
    foreach pin $pins {
        if {![dict exists $arrivals arrival $pin]} {
            error "OpenSTA gives no arrival at $pin"
        }
        lappend times [dict get $arrivals arrival $pin]
    }
    set last [measure::worst $times]
    return [expr {([dict get $arrivals completion $rail] - $last) * 1000.0}]
}

# Input pairs of a cell from its ports, each as {high low}, leaving out supplies,
# the precharge pin and the outputs
proc path_sim::pairs {ports precharge outputs} {
    set names {}
    foreach port $ports {
        if {$port in {VDD VSS} || $port eq $precharge || $port in $outputs} continue
        if {![regexp {^(.+)[HL]$} $port -> name]} {
            error "port $port is no rail of a pair"
        }
        if {$name ni $names} {lappend names $name}
    }
    set pairs {}
    foreach name $names {
        foreach rail {H L} {
            if {"$name$rail" ni $ports} {
                error "pair $name has no rail $name$rail"
            }
        }
        lappend pairs [list ${name}H ${name}L]
    }
    if {[llength $pairs] == 0} {
        error "no input pairs among $ports"
    }
    return $pairs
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

# Waveform of a net in the simulation's waves
proc path_sim::wave {waves net} {
    set name [string tolower v($net)]
    if {![dict exists $waves $name]} {
        error "no waveform of $net"
    }
    return [dict get $waves $name]
}

# CLK's rising 50% point of each cycle and the next falling one, or the end of the run
proc path_sim::cycles {times clk half} {
    set cycles {}
    set after 0
    while {![catch {measure::cross $times $clk $half rise $after} rise]} {
        if {[catch {measure::cross $times $clk $half fall $rise} end]} {
            set end [lindex $times end]
        }
        lappend cycles [list $rise $end]
        set after $end
    }
    if {[llength $cycles] == 0} {
        error "CLK never rises"
    }
    return $cycles
}

# First cycle in which every one of the waveforms rises through half the supply
proc path_sim::rising_cycle {times waves cycles half} {
    foreach cycle $cycles {
        lassign $cycle from to
        set risen 1
        foreach values $waves {
            if {[catch {measure::cross $times $values $half rise $from} at] || $at >= $to} {
                set risen 0
                break
            }
        }
        if {$risen} {return $cycle}
    }
    error "no cycle in which all of them rise"
}

# Time in ns from a cycle's CLK rise to an edge inside the cycle
proc path_sim::arrival {times values cycle edge half} {
    lassign $cycle from to
    set at [measure::cross $times $values $half $edge $from]
    if {$at >= $to} {
        error "no $edge inside the cycle from $from to $to s"
    }
    return [expr {($at - $from) * 1e9}]
}

# The rail of each pair that rises inside a cycle; pairs hold names, waves maps name -> values
proc path_sim::resolved {times waves pairs cycle half} {
    lassign $cycle from to
    set risen {}
    foreach pair $pairs {
        set rising {}
        foreach rail $pair {
            if {![catch {measure::cross $times [dict get $waves $rail] $half rise $from} at] && $at < $to} {
                lappend rising $rail
            }
        }
        if {[llength $rising] != 1} {
            error "pair [join $pair /] resolves to [expr {[llength $rising] ? {both rails} : {neither rail}}] in the cycle from $from s"
        }
        lappend risen [lindex $rising 0]
    }
    return $risen
}

# Margin in ps from the latest of the rails rising to the CMP falling, inside a cycle
proc path_sim::margin {times waves cmp rails cycle half} {
    set last [measure::worst [lmap rail $rails {
        path_sim::arrival $times [dict get $waves $rail] $cycle rise $half
    }]]
    set fall [path_sim::arrival $times [dict get $waves $cmp] $cycle fall $half]
    return [expr {($fall - $last) * 1e3}]
}

# Mean current in uA over 500 ps that end 100 ps before the cycle does, failing unless it has settled
proc path_sim::settled {times values cycle} {
    lassign $cycle from to
    set start [expr {$to - 600e-12}]
    set middle [expr {$to - 350e-12}]
    set stop [expr {$to - 100e-12}]
    if {$start <= $from} {
        error "the cycle from $from to $to s is too short to settle"
    }
    set first [expr {[measure::mean $times $values $start $middle] * 1e6}]
    set second [expr {[measure::mean $times $values $middle $stop] * 1e6}]
    if {abs($second - $first) > 0.02 * max(abs($first), abs($second)) + 1e-3} {
        error [format "current still moves from %.3f to %.3f uA at the end of the cycle" $first $second]
    }
    return [expr {($first + $second) / 2.0}]
}

# Source of a register input that takes each cycle's value before CLK falls
proc path_sim::input_source {name values falls vdd} {
    set level [expr {[lindex $values 0] * $vdd}]
    set corners [list 0 $level]
    foreach value [lrange $values 1 end] fall [lrange $falls 1 end] {
        set next [expr {$value * $vdd}]
        set change [expr {$fall - 0.8e-9}]
        lappend corners [format %.6gn [expr {$change * 1e9}]] $level [format %.6gn [expr {($change + 50e-12) * 1e9}]] $next
        set level $next
    }
    return "v[string tolower $name] $name 0 PWL([join $corners])"
}

# Write and run the deck; returns the arrivals in ns, the probe's peak and settled overlap
# currents in uA, and the completion margins in ps
proc path_sim::simulate {root results folder sta} {
    variable points
    variable vectors
    variable probe
    variable precharge
    variable outputs
    variable margins
    global env
    set vdd 1.2
    set half [expr {$vdd / 2.0}]
    set kit $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    set instances [netlist::load $root/block/library.v library]
    set cells [path_sim::project_cells $instances]
    set ports [path_sim::ports $kit]
    foreach cell $cells {
        set ports [dict merge $ports [path_sim::ports $root/build/extracted/$cell.spice]]
    }
    set caps [path_sim::wire_caps $results/6_final.spef]

    # nets of the pins and rails that STA reports
    set point_nets {}
    foreach point $sta {
        lassign $point time pin rail
        lappend point_nets [path_sim::net $instances $pin] [path_sim::net $instances $rail]
    }

    # pins of each stage's margin: its CMPG's CMP and rails, and its own input pairs
    set margin_pins {}
    foreach {label cmpg stage} $margins {
        if {[path_sim::net $instances $cmpg/CMP] ne [path_sim::net $instances $stage/$precharge]} {
            error "$cmpg does not clock $stage"
        }
        set pairs [path_sim::pairs [dict get $ports [dict get $instances $stage type]] $precharge $outputs]
        set pairs [lmap pair $pairs {lmap port $pair {string cat $stage/$port}}]
        dict set margin_pins $label [list $cmpg $pairs]
    }

    set lines [list "* library block path at typical, second method beside OpenSTA"]
    lappend lines ".lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"
    lappend lines ".include $kit"
    foreach cell $cells {lappend lines ".include $root/build/extracted/$cell.spice"}
    lappend lines ".temp 25" "vvdd VDD 0 $vdd" "vvss VSS 0 0"

    # reset, then one cycle a vector: CLK falls to load it and rises 1.5 ns later to evaluate
    set falls {}
    set clock [list 0 $vdd]
    for {set cycle 0} {$cycle < [llength $vectors]} {incr cycle} {
        set fall [expr {1e-9 + 3e-9 * $cycle}]
        set rise [expr {$fall + 1.5e-9}]
        lappend falls $fall
        foreach {at level} [list $fall $vdd [expr {$fall + 83.3e-12}] 0 $rise 0 [expr {$rise + 83.3e-12}] $vdd] {
            lappend clock [format %.6gn [expr {$at * 1e9}]] $level
        }
    }
    set stop [expr {[lindex $falls end] + 2.5e-9}]
    lappend lines "vrst RST_N 0 PWL(0 0 0.5n 0 0.5833n $vdd)" "vclk CLK 0 PWL([join $clock])"
    foreach name {A B C} {
        lappend lines [path_sim::input_source $name [lmap vector $vectors {dict get $vector $name}] $falls $vdd]
    }

    # the block, with the probed pin fed through a 0 V source
    lassign $probe probe_instance probe_pin
    if {![dict exists $instances $probe_instance]} {
        error "the block has no instance $probe_instance"
    }
    set probe_net [path_sim::net $instances $probe_instance/$probe_pin]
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
                lappend nodes ${probe_net}_probe
                lappend lines "vprobe $probe_net ${probe_net}_probe 0"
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

    # Copy the probed cell with its precharge pin tied high, its inputs driven by
    # controlled sources that follow the block's rails. Its probe current is the
    # overlap current settled, which the block's own stage never reaches because its
    # CMP falls within about 100 ps, and the sources keep that copy's load off the rails.
    set type [dict get $instances $probe_instance type]
    set nodes {}
    foreach port [dict get $ports $type] {
        if {$port in {VDD VSS}} {
            lappend nodes $port
        } elseif {$port eq $precharge} {
            lappend nodes VDD
        } elseif {$port in $outputs} {
            lappend nodes overlap_$port
            lappend lines "coverlap_$port overlap_$port 0 5f"
        } else {
            set net [path_sim::net $instances $probe_instance/$port]
            lappend nodes overlap_$port
            if {$port eq $probe_pin} {
                lappend lines "eoverlap_$port overlap_${port}_source 0 $net 0 1" "voverlap overlap_${port}_source overlap_$port 0"
            } else {
                lappend lines "eoverlap_$port overlap_$port 0 $net 0 1"
            }
        }
    }
    lappend lines "xoverlap [join $nodes] $type"

    lappend lines ".option noinit klu method=gear reltol=1e-3"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" [format "tran 1p %.4gn" [expr {$stop * 1e9}]]
    set nets [list CLK {*}$point_nets $probe_net]
    dict for {label entry} $margin_pins {
        lassign $entry cmpg pairs
        foreach pin [list $cmpg/CMP $cmpg/QH $cmpg/QL {*}[concat {*}$pairs]] {
            lappend nets [path_sim::net $instances $pin]
        }
    }
    set vectors_out [lsort -unique [lmap net $nets {string tolower v($net)}]]
    lappend lines "wrdata path.txt [join $vectors_out] i(vprobe) i(voverlap)" "quit" ".endc" ".end"

    spice::run $folder [join $lines \n]\n

    set waves [measure::read_wrdata $folder/path.txt]
    set times [dict get $waves time]
    set cycles [path_sim::cycles $times [path_sim::wave $waves CLK] $half]

    # each point in the cycle in which the rail that STA passes there rises
    set arrivals {}
    foreach {label pins rails edge} $points {net rail} $point_nets {
        set cycle [path_sim::rising_cycle $times [list [path_sim::wave $waves $rail]] $cycles $half]
        lappend arrivals [path_sim::arrival $times [path_sim::wave $waves $net] $cycle $edge $half]
    }

    # largest current into the probed pin and the copy's settled one, in the cycle its rail rises
    set cycle [path_sim::rising_cycle $times [list [path_sim::wave $waves $probe_net]] $cycles $half]
    lassign $cycle from to
    set peak [measure::worst [lmap t $times i [dict get $waves i(vprobe)] {
        expr {$t >= $from && $t < $to ? abs($i) * 1e6 : [continue]}
    }]]
    set settled [path_sim::settled $times [dict get $waves i(voverlap)] $cycle]

    # margin of each stage in every cycle, in ps, on the CMPG rail and the pairs' rails that rise there
    set margin_values {}
    dict for {label entry} $margin_pins {
        lassign $entry cmpg pairs
        set pin_waves [dict create]
        foreach pin [list $cmpg/CMP $cmpg/QH $cmpg/QL {*}[concat {*}$pairs]] {
            dict set pin_waves $pin [path_sim::wave $waves [path_sim::net $instances $pin]]
        }
        set index 0
        foreach cycle $cycles {
            incr index
            set rail [lindex [path_sim::resolved $times $pin_waves [list [list $cmpg/QH $cmpg/QL]] $cycle $half] 0]
            set rails [path_sim::resolved $times $pin_waves $pairs $cycle $half]
            set value [path_sim::margin $times $pin_waves $cmpg/CMP $rails $cycle $half]
            lappend margin_values [list $label $index $rail $rails $value]
        }
    }
    return [list $arrivals $peak $settled $margin_values]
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
        set sta [path_sim::sta_path $report]
        set sta_arrivals [path_sim::sta_arrivals $report]
        foreach point $sta {
            puts "path_sim: OpenSTA passes [lindex $point 1] at [lindex $point 0] ns, measured in the cycle where [lindex $point 2] rises"
        }
        lassign [path_sim::simulate $root $results $folder $sta] simulated peak settled margins
        set listed [path_sim::listed $pending]
        set instances [netlist::load $root/block/library.v library]
        set probe_cell [dict get $instances [lindex $path_sim::probe 0] type]
    } message]} {
        puts stderr "path_sim: $message"
        exit 1
    }
    set errors {}
    set rows {}
    foreach {label pins rails edge} $path_sim::points point $sta sim_time $simulated {
        lassign $point sta_time pin rail
        set error [path_sim::error_pct $sta_time $sim_time]
        lappend errors $error
        puts [format "path_sim: %-18s %-11s OpenSTA %.3f ns, ngspice %.3f ns, %+.1f%%" $label $pin $sta_time $sim_time $error]
        lappend rows [list $label $sta_time $sim_time $error $rail]
    }
    puts [format "path_sim: current into %s/%s peaks at %.1f uA, and settles at %.1f uA in a copy held in precharge" {*}$path_sim::probe $peak $settled]
    set margin_rows {}
    foreach row $margins {
        lassign $row label cycle rail rails margin
        if {[catch {path_sim::sta_margin $sta_arrivals $rail $rails} sta_margin]} {
            puts stderr "path_sim: $report: $sta_margin"
            exit 1
        }
        set error [path_sim::error_pct $sta_margin $margin]
        lappend errors $error
        lappend margin_rows [list $label $cycle $rail $rails $sta_margin $margin $error]
        puts [format "path_sim: %s completion margin in cycle %d on %s: OpenSTA %.1f ps, ngspice %.1f ps, %+.1f%%" \
            $label $cycle $rail $sta_margin $margin $error]
    }
    set out [open $folder/compare.tcl w]
    puts $out [list limit $limit corner $path_sim::corner cycles [lmap vector $path_sim::vectors {list {*}$vector}] rows $rows \
        probe $path_sim::probe probe_cell $probe_cell peak_ua $peak settled_ua $settled margins $margin_rows]
    close $out
    set worst [measure::worst [lmap error $errors {expr {abs($error)}}]]
    puts [format "path_sim: worst difference %.1f%% (limit %.0f%%)" $worst $limit]
    if {$worst > $limit && $listed} {
        puts "path_sim: past the limit, a listed miss (block:path_sim in $pending)"
    }
    exit [path_sim::verdict $errors $limit $listed]
}
