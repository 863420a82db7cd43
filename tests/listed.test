# Pending-list lookup of a failed check
source [file join [file dirname [info script]] common.tcl]
source $root/scripts/listed.tcl

test listed-found {a listed key gives its reason} -body {
    listed::reason $cases/listed_pending.txt plan:balance:sdl_and2_1
} -result {nql meets VSS 12% above nqh}

test listed-absent {a key that is not listed gives no reason} -body {
    listed::reason $cases/listed_pending.txt plan:balance:sdl_cmpg_1
} -result {}

test listed-prefix {a key that only begins another row's key is not listed} -body {
    listed::reason $cases/listed_pending.txt plan:balance:sdl_and2
} -result {}

test listed-no-reason {a row without a reason does not list its key} -body {
    listed::reason $cases/listed_pending.txt plan:balance:sdl_and2_10
} -result {}

test listed-missing {a missing pending list fails} -body {
    listed::reason $cases/no_such_pending.txt plan:balance:sdl_and2_1
} -returnCodes error -match glob -result {missing pending list*}

test listed-command {the command fails for a key that is not listed and passes for one that is} -body {
    set script $root/scripts/listed.tcl
    list [catch {exec [info nameofexecutable] $script $cases/listed_pending.txt plan:balance:sdl_cmpg_1 2>@1}] \
        [catch {exec [info nameofexecutable] $script $cases/listed_pending.txt plan:balance:sdl_and2_1 2>@1}]
} -result {1 0}

cleanupTests
