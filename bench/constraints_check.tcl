# Second method for the setup and hold of sdl_and2_1
# usage: tclsh bench/constraints_check.tcl FOLDER [LIMIT_PS]
# Exits 1 when it cannot run and 3 when a knee differs from Liberty's by more than the limit.
set root [file normalize [file dirname [info script]]/..]
source $root/char/setup.tcl
source $root/char/measure.tcl
source $root/scripts/spice.tcl
source $root/bench/constraints.tcl

# The characteriser halves a window with offsets computed in its deck and judges the
# rail that the arc list's function says must stay low. This check sweeps the rail over
# fixed offsets around Liberty's figure, measures each offset on the waveforms from CLKB's
# 50% crossing to the rail's, takes the rail that must stay low from the run that is
# furthest on the safe side, and interpolates where its peak crosses the limit.
namespace eval check {
    variable cell sdl_and2_1
    variable corner typ_1p20V_25C
    variable points {{setup AH {BH 1 BL 0}} {setup AH {BH 0 BL 1}} {hold BH {AH 1 AL 0}}}
    variable steps_ps {-24 -16 -8 -4 0 4 8 16 24}
    variable slew 0.05
    variable load 3e-15
}

# Sources of one run with absolute times: CLKB falls at 1 ns and rises 1.5 ns later
proc check::sources {vdd kind pin side offset} {
    set ramp [expr {$check::slew * 1e-9 / 0.6}]
    # both ramps are equal, so a start offset is also the offset of the 50% points
    set fall 1e-9
    set rise 2.5e-9
    set lines [list "vclkb CLKB 0 PWL(0 $vdd $fall $vdd [expr {$fall + $ramp}] 0 $rise 0 [expr {$rise + $ramp}] $vdd)"]
    set pair [expr {[string index $pin 0] eq "A" ? {AH AL} : {BH BL}}]
    foreach input {AH AL BH BL} {
        if {$input eq $pin} {
            if {$kind eq "setup"} {
                set start [expr {$fall + $offset}]
                lappend lines "v$input $input 0 PWL(0 0 $start 0 [expr {$start + $ramp}] $vdd)"
            } else {
                set start [expr {$rise + $offset}]
                lappend lines "v$input $input 0 PWL(0 $vdd $start $vdd [expr {$start + $ramp}] 0)"
            }
        } elseif {$input in $pair} {
            lappend lines "v$input $input 0 0"
        } else {
            lappend lines "v$input $input 0 [expr {[dict get $side $input] * $vdd}]"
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
proc check::point {root folder vdd liberty_value kind pin side} {
    global env
    set corner [dict get [char::corners $root/signoff/sdl.limits.toml] $check::corner]
    set centre [bench::offset $kind $liberty_value 0]
    set name [string tolower "$kind-$pin-[join $side {}]"]
    set clock_edge [expr {$kind eq "setup" ? "fall" : "rise"}]
    set rail_edge [expr {$kind eq "setup" ? "rise" : "fall"}]
    set node v([string tolower $pin])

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
        lappend lines {*}[check::sources $vdd $kind $pin $side $offset]
        lappend lines ".options method=gear maxord=2" ".control" "set wr_singlescale" "set wr_vecnames" "tran 0.5p 3.2n 0 1p" \
            "wrdata run.txt v(clkb) $node v(qh) v(ql)" "quit" ".endc" ".end"
        set run $folder/$name/[format %+d $step]
        spice::run $run [join $lines \n]\n

        set waves [measure::read_wrdata $run/run.txt]
        set times [dict get $waves time]
        set clock_at [measure::cross $times [dict get $waves v(clkb)] [expr {$vdd / 2}] $clock_edge 0.5e-9]
        set rail_at [measure::cross $times [dict get $waves $node] [expr {$vdd / 2}] $rail_edge 0]
        if {$low eq ""} {
            # the output that is lower just before CLKB rises must stay low
            set qh [measure::at $times [dict get $waves v(qh)] 2.4e-9]
            set ql [measure::at $times [dict get $waves v(ql)] 2.4e-9]
            set low [expr {$qh < $ql ? "v(qh)" : "v(ql)"}]
        }
        lappend offsets [expr {$rail_at - $clock_at}]
        lappend peaks [expr {[tcl::mathfunc::max {*}[dict get $waves $low]] / $vdd}]
    }
    set knee [check::knee $offsets $peaks $constraints::limit]
    return [list [constraints::value $kind $knee] $offsets $peaks $low]
}

proc check::main {root folder limit_ps} {
    set corners [char::corners $root/signoff/sdl.limits.toml]
    set vdd [dict get $corners $check::corner vdd]
    set liberty $root/lib/sdl_$check::corner.lib
    set found [bench::read_liberty $liberty $check::cell CLKB]
    file mkdir $folder
    set failed 0
    set lines {}

    # worst knee of each rail and kind over its side states, against Liberty's first entry
    set worst [dict create]
    foreach point $check::points {
        lassign $point kind pin side
        set value ""
        foreach constraint $found {
            if {[dict get $constraint kind] eq $kind && [dict get $constraint pin] eq $pin} {
                set value [dict get $constraint value]
            }
        }
        if {$value eq ""} {
            error "$liberty has no $kind of $check::cell $pin"
        }
        puts "constraints check: $kind of $pin with $side, Liberty [format %.1f [expr {$value * 1e12}]] ps"
        lassign [check::point $root $folder $vdd $value $kind $pin $side] knee offsets peaks low
        puts "constraints check: $low peaks [join [lmap o $offsets p $peaks {format {%.1f ps: %.3f} [expr {$o * 1e12}] $p}] {, }]"
        lappend lines [list $kind $pin $side $value $knee]
        if {![dict exists $worst "$kind $pin"] || $knee > [lindex [dict get $worst "$kind $pin"] 1]} {
            dict set worst "$kind $pin" [list $value $knee]
        }
    }
    set out [open $folder/compare.txt.tmp w]
    puts $out "# Generated by bench/constraints_check.tcl from $liberty and its own ngspice runs"
    puts $out "kind pin liberty_ps second_ps difference_ps"
    dict for {key pair} $worst {
        lassign $pair value knee
        set difference [expr {($value - $knee) * 1e12}]
        set verdict [expr {abs($difference) <= $limit_ps ? "ok" : "FAIL"}]
        if {$verdict ne "ok"} {set failed 1}
        set line [format "%s %.1f %.1f %+.1f %s" $key [expr {$value * 1e12}] [expr {$knee * 1e12}] $difference $verdict]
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
