# Routed netlist against the hand-written one
source [file join [file dirname [info script]] common.tcl]
source $root/scripts/netlist.tcl

set hand [netlist::load $cases/netlist_hand.v top]

# Differences of one routed case against the hand netlist
proc differences {name} {
    global cases hand
    netlist::compare $hand [netlist::load $cases/$name top]
}

test netlist-same {the same instances in another order, with fill cells, agree} -body {
    differences netlist_routed_fill.v
} -result {}

test netlist-buffer {an added buffer is reported} -body {
    differences netlist_routed_buffer.v
} -result {{rebuffer1 (sg13g2_buf_1) was added by the flow}}

test netlist-removed {a removed instance is reported} -body {
    differences netlist_routed_removed.v
} -result {{inv_y (sg13g2_inv_1) is missing from the routed netlist}}

test netlist-swapped {two swapped connections are reported} -body {
    differences netlist_routed_swapped.v
} -result {{gate_b/A is on CLK in the routed netlist, on n1 by hand} {gate_b/B is on n1 in the routed netlist, on CLK by hand}}

test netlist-missing {a missing routed netlist fails} -body {
    differences no_such_netlist.v
} -returnCodes error -match glob -result {missing netlist*}

test netlist-garbled {a garbled instance fails} -body {
    differences netlist_garbled.v
} -returnCodes error -match glob -result {*unparsed*}

test netlist-no-module {a netlist without the module fails} -body {
    netlist::load $cases/netlist_hand.v other
} -returnCodes error -match glob -result {*no module other}

test netlist-block {the library block's hand netlist reads, with its 22 instances} -body {
    dict size [netlist::load $root/block/library.v library]
} -result 22

cleanupTests
