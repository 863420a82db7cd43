# Run one build step and record its wall time
set step [lindex $argv 0]
set command [lrange $argv 1 end]
file mkdir build
set start [clock milliseconds]
set status [catch {exec {*}$command >@stdout 2>@stderr} message]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

# Append to the step log that make test prints
set log [open build/times.txt a]
puts $log [format "%-10s %8.1f s%s" $step $seconds [expr {$status ? "  (failed)" : ""}]]
close $log
puts [format "step %s: %.1f s" $step $seconds]
if {$status} {
    puts stderr "step $step failed: $message"
    exit 1
}
