# Run one ngspice deck in a folder of its own
source [file join [file dirname [info script]] views.tcl]

namespace eval spice {}

# Write the deck into a fresh folder with the kit's set-up and one thread, run it,
# and return the log; any ngspice error stops with the first error line
proc spice::run {folder text} {
    global env
    file delete -force $folder
    file mkdir $folder
    file copy $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder/.spiceinit
    set init [open $folder/.spiceinit a]
    puts $init "set num_threads=1"
    close $init
    set out [open $folder/deck.sp w]
    puts -nonewline $out $text
    close $out

    # run in the folder, with the kit named for the .spiceinit
    set here [pwd]
    cd $folder
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
    set status [catch {exec ngspice -b deck.sp > run.log 2>@1} message]
    cd $here

    set log [views::slurp $folder/run.log {ngspice log}]
    set line [spice::failure $log]
    if {$status || $line ne ""} {
        set detail [expr {$line ne "" ? $line : $message}]
        error "ngspice failed: [string trim $detail] (see $folder/run.log)"
    }
    return $log
}

# First line of an ngspice log that shows a failed run, or empty; an aborted transient
# ("timestep too small") exits 0 in batch mode and names no error, so it is matched too
proc spice::failure {log} {
    if {[regexp -nocase -line {^.*(error|fatal|timestep too small|simulation\(s\) aborted).*$} $log line]} {
        return $line
    }
    return ""
}
