# Compare a routed netlist with the hand-written one, fill cells aside
# usage: tclsh scripts/netlist.tcl HAND ROUTED MODULE
source [file join [file dirname [info script]] views.tcl]

namespace eval netlist {
    variable fill {sg13g2_fill_*}
}

# Instances of one module of a structural Verilog file: dict name -> {type T pins {PIN NET ...}}
proc netlist::load {path module} {
    set text [views::slurp $path netlist]

    # drop comments, then take the module's body
    regsub -all {//[^\n]*} $text {} text
    regsub -all {/\*.*?\*/} $text {} text
    if {![regexp "module\\s+$module\\s*\\((.*?)\\);(.*?)endmodule" $text -> ports body]} {
        error "$path: no module $module"
    }

    set instances [dict create]
    foreach statement [split $body ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} continue
        if {[regexp {^(input|output|inout|wire|assign|supply0|supply1)\M} $statement]} continue
        if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> type name body]} {
            error "$path: unparsed statement: $statement"
        }
        set pins [dict create]
        foreach connection [split $body ","] {
            if {![regexp {^\s*\.(\w+)\s*\(\s*([^()\s]*)\s*\)\s*$} $connection -> pin net]} {
                error "$path: unparsed connection of $name: $connection"
            }
            dict set pins $pin $net
        }
        if {[dict exists $instances $name]} {
            error "$path: instance $name appears twice"
        }
        dict set instances $name [dict create type $type pins $pins]
    }
    return $instances
}

# Differences between two instance dicts, ignoring fill cells in the routed one
proc netlist::compare {hand routed} {
    variable fill
    set problems {}
    dict for {name instance} $hand {
        if {![dict exists $routed $name]} {
            lappend problems "$name ([dict get $instance type]) is missing from the routed netlist"
            continue
        }
        set other [dict get $routed $name]
        if {[dict get $other type] ne [dict get $instance type]} {
            lappend problems "$name is [dict get $other type] in the routed netlist, [dict get $instance type] by hand"
            continue
        }
        set pins [dict get $instance pins]
        set routed_pins [dict get $other pins]
        foreach pin [lsort -unique [concat [dict keys $pins] [dict keys $routed_pins]]] {
            set want [expr {[dict exists $pins $pin] ? [dict get $pins $pin] : "(open)"}]
            set got [expr {[dict exists $routed_pins $pin] ? [dict get $routed_pins $pin] : "(open)"}]
            if {$want ne $got} {
                lappend problems "$name/$pin is on $got in the routed netlist, on $want by hand"
            }
        }
    }
    dict for {name instance} $routed {
        if {[dict exists $hand $name] || [string match $fill [dict get $instance type]]} continue
        lappend problems "$name ([dict get $instance type]) was added by the flow"
    }
    return $problems
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/netlist.tcl HAND ROUTED MODULE"
        exit 2
    }
    lassign $argv hand_path routed_path module
    if {[catch {
        set hand [netlist::load $hand_path $module]
        set routed [netlist::load $routed_path $module]
        set problems [netlist::compare $hand $routed]
    } message]} {
        puts stderr "netlist: $message"
        exit 1
    }
    foreach problem $problems {
        puts "netlist: $problem"
    }
    puts "netlist: $module: [dict size $hand] instances by hand, [llength $problems] differences"
    exit [expr {[llength $problems] > 0}]
}
