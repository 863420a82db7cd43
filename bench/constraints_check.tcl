# Second method for the setup and hold of sdl_xor2_1
# usage: tclsh bench/constraints_check.tcl FOLDER [LIMIT_PS]
# Exits 1 when it cannot run and 3 when a knee differs from Liberty's by more than the limit.
set root [file normalize [file dirname [info script]]/..]
source $root/char/setup.tcl
source $root/char/measure.tcl
source $root/scripts/spice.tcl
source $root/bench/constraints.tcl

# The characteriser halves a window in its own deck and takes the worst of its histories.
# This check writes its own sources for each history, sweeps the rail over fixed offsets
# around Liberty's figure, times each run on its waveforms from CLKB's 50% crossing to the
# rail's, and interpolates where the peak crosses the limit. It runs the slow corner, where
# the cold start sets the A rails and a clocked evaluation the B rails.
namespace eval check {
    variable cell sdl_xor2_1
    variable corner slow_1p08V_125C
    variable points {
        {setup AH {BH 1 BL 0} cold} {setup AH {BH 0 BL 1} cold} {setup AH {BH 0 BL 1} dc}
        {setup BH {AH 1 AL 0} dc} {setup BH {AH 1 AL 0} {AH 0 AL 1 BH 0 BL 1}}
        {hold BH {AH 1 AL 0} dc}
    }
    variable steps_ps {-24 -16 -8 -4 0 4 8 16 24}
    variable slew 0.05
    variable load 3e-15

    # a previous evaluation from 0.1 to 1.6 ns, then CLKB falls at 3.6 ns and rises at 5.1 ns
    variable previous {0.1e-9 1.6e-9}
    variable fall 3.6e-9
    variable rise 5.1e-9
}

# A source's PWL from its level at 0 and its later levels, each a time and a level
proc check::pwl {name level0 steps} {
    set ramp [expr {$check::slew * 1e-9 / 0.6}]
    set points [list 0 $level0]
    set level $level0
    foreach {time next} $steps {
        lappend points $time $level [expr {$time + $ramp}] $next
        set level $next
    }
    return "v$name $name 0 PWL($points)"
}

# Sources of one run with absolute times. HISTORY is dc (every level from the DC point),
# cold (every pair empty until it resolves 1 ns before CLKB falls) or a previous vector
# (its evaluation, then its pairs empty until they resolve 1 ns before CLKB falls).
proc check::sources {vdd kind pin side offset history} {
    lassign $check::previous previous_fall previous_rise
    set fall $check::fall
    set rise $check::rise

    # both ramps are equal, so a start offset is also the offset of the 50% points
    set resolve [expr {$fall - 1e-9}]
    set clock_steps [list $fall 0 $rise $vdd]
    if {$history ni {dc cold}} {
        set clock_steps [concat [list $previous_fall 0 $previous_rise $vdd] $clock_steps]
    }
    set lines [list [check::pwl CLKB $vdd $clock_steps]]

    set pair [expr {[string index $pin 0] eq "A" ? {AH AL} : {BH BL}}]
    foreach input {AH AL BH BL} {
        # the level the rail resolves to, and its own edge for the target
        if {$input eq $pin} {
            set level [expr {$kind eq "setup" ? 0 : $vdd}]
            set edge [expr {$kind eq "setup" ? [list [expr {$fall + $offset}] $vdd] : [list [expr {$rise + $offset}] 0]}]
        } elseif {$input in $pair} {
            set level 0
            set edge {}
        } else {
            set level [expr {[dict get $side $input] * $vdd}]
            set edge {}
        }

        switch -- $history {
            dc {
                lappend lines [check::pwl $input $level $edge]
            }
            cold {
                set steps [expr {$level > 0 ? [list $resolve $level] : {}}]
                lappend lines [check::pwl $input 0 [concat $steps $edge]]
            }
            default {
                set start [expr {[dict get $history $input] * $vdd}]
                set steps [list $previous_rise 0]
                if {$level > 0} {lappend steps $resolve $level}
                lappend lines [check::pwl $input $start [concat $steps $edge]]
            }
        }
    }
    return $lines
}

# Interpolated offset at which the peak crosses the limit, from the safe side
proc check::knee {offsets peaks limit} {
    set order [lsort -real -indices $offsets]
    set sorted_offsets [lmap i $order {lindex $offsets $i}]
    set sorted_peaks [lmap i $order {lindex $peaks $i}]
    set found {}
    foreach a [lrange $sorted_offsets 0 end-1] b [lrange $sorted_offsets 1 end] \
            pa [lrange $sorted_peaks 0 end-1] pb [lrange $sorted_peaks 1 end] {
        if {($pa <= $limit) != ($pb <= $limit)} {
            if {$found ne ""} {
                error "the peak crosses [format %.3g $limit] of VDD more than once"
            }
            set found [expr {$a + ($limit - $pa) * ($b - $a) / ($pb - $pa)}]
        }
    }
    if {$found eq ""} {
        error "the peak does not cross [format %.3g $limit] of VDD within the sweep"
    }
    return $found
}

# Sweep one point, one deck a run, and return its knee as a Liberty figure in seconds
proc check::point {root folder vdd liberty_value kind pin side history} {
    global env
    set corner [dict get [char::corners $root/signoff/sdl.limits.toml] $check::corner]
    set centre [bench::offset $kind $liberty_value 0]
    set label [expr {$history in {dc cold} ? $history : "after"}]
    set name [string tolower "$kind-$pin-[join $side {}]-$label"]
    set clock_edge [expr {$kind eq "setup" ? "fall" : "rise"}]
    set clock_after [expr {$kind eq "setup" ? $check::fall - 0.2e-9 : $check::rise - 0.2e-9}]
    set rail_edge [expr {$kind eq "setup" ? "rise" : "fall"}]
    set node v([string tolower $pin])
    set stop [expr {$check::rise + 0.7e-9}]

    set offsets {}
    set peaks {}
    set low ""
    # the safe end first, so that its run names the rail that must stay low
    set steps [lsort -integer [expr {$kind eq "setup" ? "-increasing" : "-decreasing"}] $check::steps_ps]
    foreach step $steps {
        set offset [expr {$centre + $step * 1e-12}]
        set lines [list "* $check::cell $kind of $pin, second method" \
            ".lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_[dict get $corner process]" \
            ".temp [dict get $corner temp]" ".include $root/build/extracted/$check::cell.spice" \
            "xdut AH AL BH BL CLKB QH QL VDD 0 $check::cell" "vvdd VDD 0 $vdd" \
            "cqh QH 0 $check::load" "cql QL 0 $check::load"]
        lappend lines {*}[check::sources $vdd $kind $pin $side $offset $history]
        lappend lines ".options method=gear maxord=2" ".control" "set wr_singlescale" "set wr_vecnames" \
            "tran 1p $stop 0 2p" "wrdata run.txt v(clkb) $node v(qh) v(ql)" "quit" ".endc" ".end"
        set run $folder/$name/[format %+d $step]
        spice::run $run [join $lines \n]\n

        set waves [measure::read_wrdata $run/run.txt]
        set times [dict get $waves time]
        set clock_at [measure::cross $times [dict get $waves v(clkb)] [expr {$vdd / 2}] $clock_edge $clock_after]
        set rail_at [measure::cross $times [dict get $waves $node] [expr {$vdd / 2}] $rail_edge [expr {$check::fall - 0.7e-9}]]
        if {$low eq ""} {
            # the output that is lower just before CLKB rises must stay low
            set qh [measure::at $times [dict get $waves v(qh)] [expr {$check::rise - 0.1e-9}]]
            set ql [measure::at $times [dict get $waves v(ql)] [expr {$check::rise - 0.1e-9}]]
            set low [expr {$qh < $ql ? "v(qh)" : "v(ql)"}]
        }

        # judge the output from the measured fall on, after any previous evaluation
        set peak 0.0
        foreach time $times value [dict get $waves $low] {
            if {$time >= $check::fall && $value > $peak} {set peak $value}
        }
        lappend offsets [expr {$rail_at - $clock_at}]
        lappend peaks [expr {$peak / $vdd}]
    }
    lassign [check::sweep $offsets $peaks $constraints::limit] status knee
    if {$status eq "knee"} {
        set knee [constraints::value $kind $knee]
    }
    return [list $status $knee $offsets $peaks $low]
}

# What a sweep shows: a knee, or a peak that stays at or below the limit throughout (safe)
# or above it throughout (broken)
proc check::sweep {offsets peaks limit} {
    if {[llength $peaks] == 0} {
        error "a sweep without runs"
    }
    if {[tcl::mathfunc::max {*}$peaks] <= $limit} {
        return {safe {}}
    }
    if {[tcl::mathfunc::min {*}$peaks] > $limit} {
        return {broken {}}
    }
    return [list knee [check::knee $offsets $peaks $limit]]
}

# Verdict of one rail and kind over its points, each a status and a Liberty figure: the
# worst knee within the limit of Liberty's figure passes, and so does nothing else
proc check::verdict {value points limit_ps} {
    set worst ""
    set statuses {}
    foreach point $points {
        lassign $point status knee
        lappend statuses $status
        if {$status eq "knee" && ($worst eq "" || $knee > $worst)} {
            set worst $knee
        }
    }
    if {"broken" in $statuses} {
        return [list FAIL "" "a history breaks throughout the sweep, so Liberty is optimistic"]
    }
    if {$worst eq ""} {
        return [list FAIL "" "every history is safe throughout the sweep, so Liberty is pessimistic"]
    }
    set difference [expr {($value - $worst) * 1e12}]
    return [list [expr {abs($difference) <= $limit_ps ? "ok" : "FAIL"}] $worst ""]
}

proc check::main {root folder limit_ps} {
    set corners [char::corners $root/signoff/sdl.limits.toml]
    set vdd [dict get $corners $check::corner vdd]
    set liberty $root/lib/sdl_$check::corner.lib
    set found [bench::read_liberty $liberty $check::cell CLKB]
    file mkdir $folder
    set failed 0

    # worst knee of each rail and kind over its side states and histories, against Liberty's first entry
    set values [dict create]
    set points [dict create]
    foreach point $check::points {
        lassign $point kind pin side history
        set value ""
        foreach constraint $found {
            if {[dict get $constraint kind] eq $kind && [dict get $constraint pin] eq $pin} {
                set value [dict get $constraint value]
            }
        }
        if {$value eq ""} {
            error "$liberty has no $kind of $check::cell $pin"
        }
        set named [expr {$history in {dc cold} ? $history : "after $history"}]
        puts "constraints check: $kind of $pin with $side, $named, Liberty [format %.1f [expr {$value * 1e12}]] ps"
        lassign [check::point $root $folder $vdd $value $kind $pin $side $history] status knee offsets peaks low
        puts "constraints check: $low peaks [join [lmap o $offsets p $peaks {format {%.1f ps: %.3f} [expr {$o * 1e12}] $p}] {, }]"
        if {$status eq "knee"} {
            puts [format "constraints check: %s of %s with %s, %s: knee %.1f ps" $kind $pin $side $named [expr {$knee * 1e12}]]
        } else {
            puts "constraints check: $kind of $pin with $side, $named: $status throughout the sweep"
        }
        dict set values "$kind $pin" $value
        dict lappend points "$kind $pin" [list $status $knee]
    }
    set out [open $folder/compare.txt.tmp w]
    puts $out "# Generated by bench/constraints_check.tcl from $liberty and its own ngspice runs"
    puts $out "kind pin liberty_ps second_ps difference_ps"
    dict for {key value} $values {
        lassign [check::verdict $value [dict get $points $key] $limit_ps] verdict knee reason
        if {$verdict ne "ok"} {set failed 1}
        if {$knee eq ""} {
            set line [format "%s %.1f none none %s (%s)" $key [expr {$value * 1e12}] $verdict $reason]
        } else {
            set line [format "%s %.1f %.1f %+.1f %s" $key [expr {$value * 1e12}] [expr {$knee * 1e12}] [expr {($value - $knee) * 1e12}] $verdict]
        }
        puts $out $line
        puts "constraints check: $line"
    }
    close $out
    file rename -force $folder/compare.txt.tmp $folder/compare.txt
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh bench/constraints_check.tcl FOLDER \[LIMIT_PS\]"
        exit 1
    }
    set limit_ps [expr {[llength $argv] == 2 ? [lindex $argv 1] : 3}]
    if {[catch {check::main $root [lindex $argv 0] $limit_ps} failed]} {
        puts stderr "constraints check: $failed"
        exit 1
    }
    exit [expr {$failed ? 3 : 0}]
}
