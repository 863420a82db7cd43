# Logic vectors of sdl_mcc4_1
source [file join [file dirname [info script]] common.tcl]

# Run the generator and return its text
proc generated {} {
    global root
    return [exec [info nameofexecutable] $root/scripts/mcc_vectors.tcl]
}

# Vectors and legal expression of a generated entry
proc entry {text} {
    if {![regexp {legal = "([^"]+)"} $text -> legal]} {error "no legal expression"}
    set vectors [regexp -all -inline -line {^    "([^"]*)",$} $text]
    return [list $legal [lmap {line vector} $vectors {set vector}]]
}

# Value of a legal expression at the given levels
proc legal_at {legal levels} {
    set text [string map {& " && " | " || " ^ " != "} $legal]
    set text [regsub -all {[A-Z]\w*} $text {[dict get $levels &]}]
    return [expr $text]
}

test vectors-committed {the committed entry is the generator's output} -body {
    set file [open $root/signoff/sdl_mcc4_1.toml]
    set committed [read $file]
    close $file
    string equal [string trimright $committed \n] [string trimright [generated] \n]
} -result 1

test vectors-legal {every evaluation is legal, distinct and follows a precharge} -body {
    lassign [entry [generated]] legal vectors
    set levels [dict create CLKB 0]
    foreach pin {C0H C0L G0H G0L G1H G1L G2H G2L G3H G3L P0H P0L P1H P1L P2H P2L P3H P3L} {
        dict set levels $pin 0
    }
    set seen {}
    set previous ""
    set problems 0
    foreach vector $vectors {
        foreach word $vector {
            lassign [split $word =] pin level
            dict set levels $pin $level
        }
        if {$vector eq "CLKB=0"} {
            if {$previous eq "CLKB=0" || ![legal_at $legal $levels]} {incr problems}
            lappend seen [dict remove $levels CLKB]
        }
        set previous $vector
    }
    list [llength $seen] [llength [lsort -unique $seen]] $problems
} -result {162 162 0}

test vectors-illegal {the expression refuses P and G both high and an empty pair} -body {
    lassign [entry [generated]] legal vectors
    set levels [dict create CLKB 0 C0H 1 C0L 0]
    foreach bit {0 1 2 3} {
        dict set levels G${bit}H 0
        dict set levels G${bit}L 1
        dict set levels P${bit}H 1
        dict set levels P${bit}L 0
    }
    set good [legal_at $legal $levels]
    set both [legal_at $legal [dict merge $levels {G2H 1 G2L 0}]]
    set empty [legal_at $legal [dict merge $levels {C0H 0}]]
    list $good $both $empty
} -result {1 0 0}

cleanupTests
