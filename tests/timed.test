# Wall-time wrapper of the build steps
source [file join [file dirname [info script]] common.tcl]

set scratch [makeDirectory timed]

test timed-pass {a step that succeeds is logged with its time} -body {
    cd $scratch
    exec [info nameofexecutable] $root/scripts/timed.tcl probe [info nameofexecutable] << "exit 0"
    set log [open build/times.txt]
    set text [read $log]
    close $log
    regexp {^probe\s+[0-9.]+ s\n$} $text
} -result 1

test timed-fail {a step that fails stops the build and is marked failed} -body {
    cd $scratch
    file delete build/times.txt
    set status [catch {exec [info nameofexecutable] $root/scripts/timed.tcl probe [info nameofexecutable] << "exit 3" 2>@1}]
    set log [open build/times.txt]
    set text [read $log]
    close $log
    list $status [string match "*(failed)*" $text]
} -result {1 1}

cd $root
removeDirectory timed
cleanupTests
