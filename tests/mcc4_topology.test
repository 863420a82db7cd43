# Carry chain topologies: decks, log reader, picks and second method
source [file join [file dirname [info script]] common.tcl]
source $root/bench/mcc4_topology.tcl
set bench $root/bench/mcc4_topology
set scratch [makeDirectory mcc4_topology]
set required $topology::figures

# Stand in for ngspice, so that no test here runs it. Each run is listed and returns
# the good log, or fails where the test names the folder, and the chosen run writes
# a waveform whose delay matches the log's 80.817 ps.
set good_log [views::slurp $cases/mcc4_topology_log.txt]
set runs {}
set failing {}
rename spice::run spice::run_ngspice
proc spice::run {folder text} {
    global runs failing good_log
    lappend runs [file tail $folder]
    if {[file tail $folder] eq $failing} {
        error "ngspice failed: Error: measure c4h_delay trig(TARG) : out of interval (see $folder/run.log)"
    }
    file mkdir $folder
    if {[file tail $folder] eq "chosen"} {
        set out [open $folder/waves.txt w]
        puts $out " time v(CLKB) v(C4H)"
        foreach {t clkb c4h} {0 1.2 0 1.0e-9 1.2 0 1.05e-9 0 0 1.09e-9 0 0 1.121634e-9 0 1.2 4e-9 0 1.2} {
            puts $out " $t $clkb $c4h"
        }
        close $out
    }
    return $good_log
}

# Waveform file of the second method: CLKB 50% at 1.025 ns, C4H 50% at 1.105 ns
proc waves {name {header " time v(CLKB) v(C4H)"}} {
    set lines [list $header]
    foreach {t clkb c4h} {0 1.2 0 1.0e-9 1.2 0 1.05e-9 0 0 1.09e-9 0 0 1.12e-9 0 1.2 4e-9 0 1.2} {
        lappend lines " $t $clkb $c4h"
    }
    return [makeFile [join $lines \n] $name]
}

# Decks

test deck-includes {includes become absolute, the schematic is written in line with X devices} -body {
    set text [topology::expand $bench/chosen.sp]
    list [string match {\* sdl_mcc4_1 as drawn*} $text] \
        [regexp -line {^\.lib cornerMOSlv\.lib mos_tt$} $text] \
        [regexp -all -line "^\\.include $bench/(mcc4_bit|mcc4_chain|stimulus)\\.sp\$" $text] \
        [regexp -line -nocase {^\.include .*\.cdl} $text] \
        [regexp -all -line {^XM\S+ } $text] [regexp -all -line {^M\S+ } $text]
} -result {1 1 3 0 56 0}

test deck-missing-include {a deck that includes a missing file fails} -body {
    set folder [makeDirectory missing_include $scratch]
    makeFile "* deck\n.include no_such_cell.sp\n.end\n" $folder/deck.sp
    topology::expand $folder/deck.sp
} -returnCodes error -result {deck.sp includes a missing file: no_such_cell.sp}

test deck-variants {every variant deck instantiates its own netlist twice} -body {
    lmap {name description} $topology::variants {
        set text [topology::expand $bench/$name.sp]
        regsub -all {\n\+} $text { } text
        regexp -all -line "^x(gen|kill) .* (sdl_mcc4_1|mcc4_$name)\$" $text
    }
} -result {2 2 2 2 2}

# Log reader

test log-good {every figure of a good log is read, other ngspice lines are not} -body {
    set figures [topology::read_log [views::slurp $cases/mcc4_topology_log.txt] $required]
    list [dict size $figures] [dict get $figures c4h_delay] [dict get $figures energy] [dict get $figures c4l_peak]
} -result {10 8.081724e-11 6.88455e-14 8.76041e-02}

test log-missing {a log without a required figure fails} -body {
    topology::read_log [views::slurp $cases/mcc4_topology_log_missing.txt] $required
} -returnCodes error -result {missing figure: energy}

test log-garbled {a figure that is no number fails} -body {
    topology::read_log [views::slurp $cases/mcc4_topology_log_garbled.txt] $required
} -returnCodes error -result {garbled figure: c4l_peak            =  nan}

test log-empty {an empty log fails} -body {
    topology::read_log [views::slurp $cases/mcc4_topology_log_empty.txt] $required
} -returnCodes error -result {no figures in the run log}

test log-out-of-range {a figure past the range of a double fails} -body {
    topology::read_log "c4h_delay = 1e999\n" {c4h_delay}
} -returnCodes error -result {garbled figure: c4h_delay = 1e999}

test log-chosen {the chosen deck's log also needs the rebuilt chain's delay} -body {
    regsub -line {^rebuild_c4h_delay .*$} $good_log {} log
    topology::read_log $log [list {*}$required rebuild_c4h_delay]
} -returnCodes error -result {missing figure: rebuild_c4h_delay}

# Picks

test pick-least {the least value wins in either order} -body {
    list [topology::pick {a {d 81e-12} b {d 73e-12}} d least] [topology::pick {a {d 73e-12} b {d 81e-12}} d least]
} -result {b a}

test pick-most {the most wins in either order} -body {
    list [topology::pick {a {p 0.088} b {p 0.400}} p most] [topology::pick {a {p 0.400} b {p 0.088}} p most]
} -result {b a}

test pick-tie {the first listed wins a tie} -body {
    list [topology::pick {a {d 1} b {d 1}} d least] [topology::pick {b {d 1} a {d 1}} d most]
} -result {a b}

test pick-garbled {a garbled or missing value, an unknown direction or no results fail} -body {
    list [catch {topology::pick {a {d 1} b {d x}} d least}] [catch {topology::pick {a {d 1} b {e 1}} d least}] \
        [catch {topology::pick {a {d 1}} d worst}] [catch {topology::pick {} d least}]
} -result {1 1 1 1}

# Second method and rebuilt chain

test second-agrees {a .meas delay within 1 ps of the waveform's passes} -body {
    format %.2f [expr {[topology::second_method [waves agree.txt] 80.6e-12] * 1e12}]
} -result 80.00

test second-differs {a .meas delay 1.5 ps from the waveform's fails} -body {
    topology::second_method [waves differ.txt] 81.5e-12
} -returnCodes error -result {C4H delay is 81.50 ps by .meas but 80.00 ps from the waveform, more than 1.0 ps apart}

test second-no-column {a waveform file without C4H fails} -body {
    topology::second_method [waves no_c4h.txt " time v(CLKB) v(C4L)"] 80e-12
} -returnCodes error -match glob -result {no v(c4h) in *}

test second-missing {a missing waveform file fails} -body {
    topology::second_method $scratch/no_such_waves.txt 80e-12
} -returnCodes error -match glob -result {missing waveform file*}

test rebuild-differs {a rebuilt chain 0.2 ps off the cell fails, 0.05 ps passes} -body {
    list [catch {topology::check_rebuild {c4h_delay 80.8e-12 rebuild_c4h_delay 81.0e-12}} message] $message \
        [topology::check_rebuild {c4h_delay 80.8e-12 rebuild_c4h_delay 80.85e-12}]
} -match glob -result {1 {the chain built from mcc4_bit.sp gives a C4H delay of 81.00 ps*} {}}

# Runs, with ngspice stood in for

test run-missing-deck {a missing deck fails before any run} -body {
    set folder [makeDirectory partial_bench $scratch]
    foreach file [glob -directory $bench *.sp] {
        if {[file tail $file] ne "ripple.sp"} {file copy -force $file $folder}
    }
    set runs {}
    list [catch {topology::run_all $folder $scratch/runs} message] $message $runs
} -match glob -result {1 {missing deck: */ripple.sp} {}}

test run-failed {a failed ngspice run stops the runner} -body {
    set runs {}
    set failing ripple
    list [catch {topology::run_all $bench $scratch/runs} message] $message $runs
} -cleanup {
    set failing {}
} -match glob -result {1 {ngspice failed: Error: measure c4h_delay*} {chosen broken_after_1 ripple}}

test run-all {every variant runs in order, and the table has a row each} -body {
    set runs {}
    set results [topology::run_all $bench $scratch/runs]
    set table [split [topology::table $results] \n]
    list $runs [llength $table] [lindex $table 2]
} -result {{chosen broken_after_1 ripple restorers_2_4 wide_pass} 7 {| chosen | 80.8 | 64.9 | 0.088 | 68.8 | 80.8 | 0.088 |}}

test run-second-fails {a waveform that disagrees with the chosen deck's .meas stops the runner} -body {
    # write a waveform whose C4H crosses 50% near 10 ps later than the log's
    rename spice::run spice::run_agreeing
    proc spice::run {folder text} {
        set log [spice::run_agreeing $folder $text]
        set out [open $folder/waves.txt w]
        puts $out " time v(CLKB) v(C4H)\n 0 1.2 0\n 1.0e-9 1.2 0\n 1.05e-9 0 0\n 1.1e-9 0 0\n 1.13e-9 0 1.2\n 4e-9 0 1.2"
        close $out
        return $log
    }
    catch {topology::run_all $bench $scratch/runs} message
    set message
} -cleanup {
    rename spice::run {}
    rename spice::run_agreeing spice::run
} -result {C4H delay is 80.82 ps by .meas but 90.00 ps from the waveform, more than 1.0 ps apart}

cleanupTests
