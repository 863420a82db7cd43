# Verilog models against their functions
source [file join [file dirname [info script]] common.tcl]

set scratch [makeDirectory verilog]

# Compile and run one model with its testbench; returns dict case -> "QH QL"
proc simulate {cell bench} {
    global root scratch
    set binary $scratch/$cell.vvp
    exec iverilog -g2012 -o $binary $root/cells/$cell/$cell.v $bench
    set output [exec vvp -n $binary]
    set results [dict create]
    foreach line [split $output \n] {
        if {[regexp {^case (\S+) (\S) (\S)$} $line -> name qh ql]} {
            dict set results $name "$qh $ql"
        }
    }
    if {[dict size $results] == 0} {
        error "no case lines from $bench"
    }
    return $results
}

set results [simulate sdl_and2_1 $cases/sdl_and2_1_tb.v]

test and2-precharge {outputs are low while CLKB is high} -body {
    dict get $results precharge
} -result {0 0}

test and2-function {QH = AH.BH and QL = AL + BL while CLKB is low} -body {
    lmap name {eval00 eval01 eval10 eval11} {dict get $results $name}
} -result {{0 1} {0 1} {0 1} {1 0}}

test and2-empty-pair {an empty pair while CLKB is low gives X on both outputs} -body {
    dict get $results a_empty
} -result {x x}

test and2-both-high {a both-high pair while CLKB is low gives X on both outputs} -body {
    dict get $results a_both
} -result {x x}

set results [simulate sdl_xor2_1 $cases/sdl_xor2_1_tb.v]

test xor2-precharge {outputs are low while CLKB is high} -body {
    dict get $results precharge
} -result {0 0}

test xor2-function {QH = AH.BL + AL.BH and QL = AH.BH + AL.BL while CLKB is low} -body {
    lmap name {eval00 eval01 eval10 eval11} {dict get $results $name}
} -result {{0 1} {1 0} {1 0} {0 1}}

test xor2-unresolved {an empty or both-high pair while CLKB is low gives X on both outputs} -body {
    list [dict get $results a_empty] [dict get $results a_both]
} -result {{x x} {x x}}

test model-missing {a testbench that prints no case fails} -body {
    simulate sdl_and2_1 $cases/empty_tb.v
} -returnCodes error -match glob -result {no case lines*}

removeDirectory verilog
cleanupTests
