# Bench deck at one process, supply and temperature
# usage: tclsh bench/corner_sim.tcl DECK PROCESS VDD TEMP FOLDER [NETLIST ...]
set root [file normalize [file dirname [info script]]/..]
source $root/scripts/spice.tcl

namespace eval corner {
    variable processes {tt ss ff sf fs}
}

# Check the corner's process, supply and temperature
proc corner::check_corner {process vdd temp} {
    variable processes
    if {$process ni $processes} {
        error "unknown process '$process', not one of: $processes"
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply must be a positive number of volts, not '$vdd'"
    }
    if {![string is double -strict $temp] || $temp < -273.15} {
        error "temperature must be a number of degrees C, not '$temp'"
    }
}

# Cells that the deck instantiates, by the last word of each X line before its parameters
proc corner::instantiated {text} {
    set cells {}
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} {continue}
        set names [lsearch -all -inline -not -regexp [lrange $words 1 end] {=}]
        if {[llength $names] < 2} {
            error "garbled instance line: [string trim $line]"
        }
        set cell [lindex $names end]
        if {$cell ni $cells} {lappend cells $cell}
    }
    return $cells
}

# Subcircuits that a netlist defines
proc corner::defined {path} {
    set text [views::slurp $path netlist]
    set cells [lmap {line name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {set name}]
    if {[llength $cells] == 0} {
        error "no subcircuit in netlist $path"
    }
    return $cells
}

# Figures that the deck prints under a fixed name (echo or meas)
proc corner::promised {text} {
    set names {}
    foreach {line name} [regexp -all -inline -line {^\s*echo\s+"?(\w+) = } $text] {
        lappend names $name
    }
    foreach {line name} [regexp -all -inline -line -nocase {^\s*meas\s+\w+\s+(\w+)(?:\s|$)} $text] {
        lappend names $name
    }
    return [lsort -unique $names]
}

# Figures of a run log: "name = number", or a meas line with its at=, targ= and trig= fields
proc corner::figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)((?:\s+\w+=\s*\S+)*)\s*$} $line -> name value]} {continue}
        if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]} {
            error "garbled figure: [string trim $line]"
        }
        if {[dict exists $figures $name]} {
            error "figure $name printed twice"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "no figures in the run log"
    }
    return $figures
}

# Fail on any promised figure that the run did not print
proc corner::require {figures promised} {
    set missing [lmap name $promised {
        if {[dict exists $figures $name]} {continue}
        set name
    }]
    if {[llength $missing]} {
        error "missing figure: [join $missing {, }]"
    }
}

# Figures over their maximum: limits is a list of name and maximum, and a limit
# whose figure the run did not print fails
proc corner::over {figures limits} {
    set over {}
    foreach {name limit} $limits {
        if {![string is double -strict $limit]} {
            error "garbled limit for $name: $limit"
        }
        if {![dict exists $figures $name]} {
            error "no figure $name to hold to its limit"
        }
        if {[dict get $figures $name] > $limit} {
            lappend over "$name = [dict get $figures $name] is over its limit of $limit"
        }
    }
    return $over
}

# Deck with the corner's models, temperature, supply and cells ahead of the bench's body
proc corner::wrapper {text process vdd temp netlists} {
    global env
    set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set lines [list "* bench at $process, $vdd V, $temp C, written by bench/corner_sim.tcl"]
    lappend lines ".lib $models/cornerMOSlv.lib mos_$process"
    lappend lines ".lib $models/cornerMOShv.lib mos_$process"
    lappend lines ".temp $temp" ".param vdd=$vdd"
    foreach netlist $netlists {
        lappend lines ".include [file normalize $netlist]"
    }

    # drop the deck's title, its own models and copies of the supplied cells, as signoff does
    set supplied {}
    foreach netlist $netlists {
        lappend supplied {*}[string tolower [corner::defined $netlist]]
    }
    set skipping 0
    foreach line [lrange [split $text \n] 1 end] {
        set words [regexp -all -inline {\S+} $line]
        set word [string tolower [lindex $words 0]]
        if {$skipping} {
            if {$word eq ".ends"} {set skipping 0}
            continue
        }
        if {$word eq ".subckt" && [string tolower [lindex $words 1]] in $supplied} {
            set skipping 1
            continue
        }
        if {$word in {.lib .include .inc .end}} {continue}
        lappend lines $line
    }

    # set the supply again after the body, so that a deck's own vdd cannot stand
    lappend lines ".param vdd=$vdd" ".end"
    return [join $lines \n]\n
}

# Extracted netlist of each cell that the deck instantiates
proc corner::extracted {root text} {
    set netlists {}
    foreach cell [corner::instantiated $text] {
        set path $root/build/extracted/$cell.spice
        if {![file readable $path]} {
            error "no extracted netlist of $cell: $path"
        }
        lappend netlists $path
    }
    return $netlists
}

# Run the deck at the corner and return its figures in the order printed
proc corner::simulate {root deck process vdd temp folder netlists} {
    corner::check_corner $process $vdd $temp

    # spice::run empties the folder first, so refuse one that holds anything but an earlier run
    if {[llength [glob -nocomplain -directory $folder *]] && ![file exists $folder/deck.sp]} {
        error "$folder is not empty and holds no earlier run; choose a folder of its own"
    }
    set text [views::slurp $deck {bench deck}]
    if {[llength $netlists] == 0} {
        set netlists [corner::extracted $root $text]
    }
    set log [spice::run $folder [corner::wrapper $text $process $vdd $temp $netlists]]
    set figures [corner::figures $log]
    corner::require $figures [corner::promised $text]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # take any -max NAME=LIMIT options first
    set limits {}
    while {[lindex $argv 0] eq "-max"} {
        if {![regexp {^(\w+)=(.+)$} [lindex $argv 1] -> name limit]} {
            puts stderr "corner_sim: garbled -max [lindex $argv 1]"
            exit 2
        }
        lappend limits $name $limit
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] < 5} {
        puts stderr "usage: tclsh bench/corner_sim.tcl \[-max NAME=LIMIT ...\] DECK PROCESS VDD TEMP FOLDER \[NETLIST ...\]"
        exit 2
    }
    set netlists [lassign $argv deck process vdd temp folder]
    puts "corner_sim: [file tail $deck] at $process, $vdd V, $temp C in $folder"
    if {[catch {corner::simulate $root $deck $process $vdd $temp $folder $netlists} figures]} {
        puts stderr "corner_sim: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }

    # hold the figures to their limits
    if {[catch {corner::over $figures $limits} over]} {
        puts stderr "corner_sim: $over"
        exit 1
    }
    foreach line $over {
        puts stderr "corner_sim: $line"
    }
    exit [expr {[llength $over] > 0}]
}
