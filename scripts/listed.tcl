# Pass a failed check only while its key stands in the pending list
# usage: tclsh scripts/listed.tcl PENDING KEY
source [file join [file dirname [info script]] views.tcl]

namespace eval listed {}

# Reason of a key in a pending list, or "" when the key is not listed
proc listed::reason {path key} {
    set text [views::slurp $path {pending list}]
    foreach line [split $text \n] {
        if {[regexp {^(\S+)\s+(\S.*)$} $line -> found reason] && $found eq $key} {
            return $reason
        }
    }
    return ""
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/listed.tcl PENDING KEY"
        exit 2
    }
    lassign $argv path key
    if {[catch {listed::reason $path $key} reason]} {
        puts stderr "listed: $reason"
        exit 1
    }
    if {$reason eq ""} {
        puts stderr "listed: $key failed and is not in $path"
        exit 1
    }
    puts "listed: $key failed and stands in $path: $reason"
}
