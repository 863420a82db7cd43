# Compare one Liberty delay with signoff's own simulation of the same grid point
# usage: tclsh char/r4.tcl REPORT_JSON ITEM [LIMIT_PCT]
source [file join [file dirname [info script]] .. scripts views.tcl]
package require json

namespace eval r4 {}

# The table value and the slowest ngspice value of one arcs item, in ps
proc r4::item_values {report name} {
    set text [views::slurp $report {signoff report}]
    if {[catch {json::json2dict $text} data]} {
        error "garbled signoff report: $report"
    }
    if {![dict exists $data checks arcs items]} {
        error "signoff report $report has no arcs check"
    }
    foreach item [dict get $data checks arcs items] {
        if {[dict get $item name] ne $name} continue
        set words [dict get $item text]
        if {![regexp {the table gives ([0-9.eE+-]+) ps} $words -> table]} {
            error "unparsed arcs item $name: $words"
        }
        if {[regexp {ngspice ([0-9.eE+-]+) to ([0-9.eE+-]+) ps} $words -> first second]} {
            return [list $table [expr {max($first, $second)}]]
        }
        if {[regexp {ngspice ([0-9.eE+-]+) ps} $words -> value]} {
            return [list $table $value]
        }
        error "unparsed arcs item $name: $words"
    }
    error "signoff report $report has no arcs item $name"
}

# Percentage by which the table departs from the simulation
proc r4::error_pct {table simulated} {
    if {$simulated <= 0} {
        error "simulated delay must be positive, not $simulated"
    }
    return [expr {100.0 * ($table - $simulated) / $simulated}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh char/r4.tcl REPORT_JSON ITEM \[LIMIT_PCT\]"
        exit 2
    }
    lassign $argv report name limit
    if {$limit eq ""} {set limit 1.0}
    if {[catch {r4::item_values $report $name} values]} {
        puts stderr "r4: $values"
        exit 1
    }
    lassign $values table simulated
    set error [r4::error_pct $table $simulated]
    puts [format "r4: %s: Liberty %.2f ps, signoff's deck %.2f ps, %+.2f%% (limit %.1f%%)" $name $table $simulated $error $limit]
    exit [expr {abs($error) > $limit}]
}
