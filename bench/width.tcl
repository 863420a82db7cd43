# Transistor width bench
# usage: tclsh bench/width.tcl [FOLDER], run by signoff at each corner; FOLDER holds CELL.spice (default build/extracted)
set root [file normalize [file dirname [info script]]/..]
source $root/scripts/views.tcl
source $root/tech/template.tcl
source $root/cells/sizing.tcl

namespace eval width {
    variable models {sg13_lv_nmos nmos sg13_lv_pmos pmos}
}

# Devices of one subcircuit of an extracted netlist: a list of {type width_um}
proc width::extracted {path cell} {
    variable models
    set devices {}
    set inside 0
    set found 0
    foreach line [split [views::slurp $path {extracted netlist}] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr found $inside
            continue
        }
        if {$head eq ".ends"} {
            if {$inside} {
                if {[llength $devices] == 0} {
                    error "$path: $cell has no devices"
                }
                return $devices
            }
            continue
        }
        if {!$inside} continue

        # capacitors are parasitics; any other element is unexpected
        switch -glob -- $head {
            c* continue
            x* {}
            default {error "$path: unexpected line in $cell: $line"}
        }
        set model [lindex $words 5]
        if {![dict exists $models $model]} {
            error "$path: device [lindex $words 0] of $cell has an unknown model '$model'"
        }
        if {![regexp {(?:^|\s)w=(\S+)} $line -> size]} {
            error "$path: device [lindex $words 0] of $cell has no width"
        }
        if {[regexp {(?:^|\s)(?:m|nf|ng)=} $line]} {
            error "$path: device [lindex $words 0] of $cell has a multiplier, which this bench does not read"
        }
        lappend devices [list [dict get $models $model] [views::um $size]]
    }
    if {$found} {
        error "$path: subcircuit $cell has no .ends"
    }
    error "$path: no subcircuit $cell"
}

# Totals of a device list: dict nmos_um pmos_um total_um nmos_count pmos_count
proc width::totals {devices} {
    set totals [dict create nmos_um 0.0 pmos_um 0.0 nmos_count 0 pmos_count 0]
    foreach device $devices {
        lassign $device type size
        dict set totals ${type}_um [expr {[dict get $totals ${type}_um] + $size}]
        dict incr totals ${type}_count
    }
    dict set totals total_um [expr {[dict get $totals nmos_um] + [dict get $totals pmos_um]}]
    return $totals
}

# Devices of a cell in the sizing script, one entry a finger, typed by the first letter of the name
proc width::sized {cell} {
    if {![dict exists $sdl::sizing $cell]} {
        error "$cell has no entry in the sizing script"
    }
    set devices {}
    dict for {name size} [dict get $sdl::sizing $cell] {
        switch -- [string index $name 0] {
            N {set type nmos}
            P {set type pmos}
            default {error "$cell: sizing entry $name is neither N nor P"}
        }
        set fingers [dict get $size nf]
        for {set finger 0} {$finger < $fingers} {incr finger} {
            lappend devices [list $type [expr {[dict get $size w] / $fingers}]]
        }
    }
    return $devices
}

# Largest difference in percent of the sized width, over NMOS, PMOS and the total
proc width::error_pct {extracted sized} {
    set worst 0.0
    foreach key {nmos_um pmos_um total_um} {
        set want [dict get $sized $key]
        set got [dict get $extracted $key]
        if {$want <= 0} {
            set error [expr {$got > 0 ? 100.0 : 0.0}]
        } else {
            set error [expr {100.0 * abs($got - $want) / $want}]
        }
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

# Netlist of a cell: signoff's own where it holds the cell, else FOLDER/CELL.spice
proc width::source {folder cell} {
    if {[info exists ::env(SIGNOFF_NETLIST)] && [file readable $::env(SIGNOFF_NETLIST)]} {
        if {[regexp -nocase -line "^\\.subckt\\s+$cell\\s" [views::slurp $::env(SIGNOFF_NETLIST)]]} {
            return $::env(SIGNOFF_NETLIST)
        }
    }
    return [file join $folder $cell.spice]
}

# Figures of every cell: a list of name value pairs, worst_error_pct last
proc width::figures {folder cells} {
    set figures {}
    set worst ""
    foreach cell $cells {
        set extracted [width::totals [width::extracted [width::source $folder $cell] $cell]]
        set sized [width::totals [width::sized $cell]]
        foreach key {total_um nmos_um pmos_um nmos_count pmos_count} {
            lappend figures ${cell}_$key [dict get $extracted $key]
        }
        foreach key {nmos_count pmos_count} {
            lappend figures ${cell}_sized_$key [dict get $sized $key]
        }
        set error [width::error_pct $extracted $sized]
        lappend figures ${cell}_error_pct $error
        set worst [expr {$worst eq "" ? $error : max($worst, $error)}]
    }
    if {$worst eq ""} {
        error "no cells to measure"
    }
    lappend figures worst_error_pct $worst
    return $figures
}

if {[info script] eq $argv0} {
    set folder [expr {[llength $argv] ? [lindex $argv 0] : "$root/build/extracted"}]
    set cells [lsort [lmap path [glob -nocomplain -directory $root/cells -type f */*.cdl] {file rootname [file tail $path]}]]
    if {[catch {width::figures $folder $cells} figures]} {
        puts stderr "width: $figures"
        exit 1
    }
    foreach {name value} $figures {
        if {[string is integer -strict $value]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.4f" $name $value]
        }
    }
}
