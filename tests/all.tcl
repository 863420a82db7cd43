# Run every tests/*.test file and total the results
set here [file dirname [file normalize [info script]]]
cd [file dirname $here]

set passed 0
set failed 0
set broken {}
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    puts "== $name"
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output

    # tcltest closes each file with its own totals
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        incr failed
        puts "$name: no totals; counted as one failure"
        continue
    }
    if {$skip > 0} {
        puts "$name: $skip tests skipped; a skipped test counts as failed here"
        incr fail $skip
    }
    incr passed $pass
    incr failed $fail
}

if {[llength $broken]} {
    puts "files that did not finish: [join $broken {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
