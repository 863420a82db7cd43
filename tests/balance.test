# Balance of equalised pairs and the evaluation offset
source [file join [file dirname [info script]] common.tcl]
source $root/scripts/offset.tcl

set and2 {{nodes {nqh nql} mirror {QH QL AL AH BL BH}}}

# Verdicts of one case, each as first/second pass-or-fail
proc verdicts {name {pairs {}}} {
    global cases and2
    if {$pairs eq ""} {set pairs $and2}
    set verdicts {}
    foreach result [balance::check $cases/$name sdl_and2_1 $pairs] {
        dict with result {
            lappend verdicts "$first/$second [expr {$pass ? "pass" : "fail"}]"
        }
    }
    return $verdicts
}

# Run a script and return its exit code and output
proc run {args} {
    set status [catch {exec tclsh {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

test farads-units {plain, atto, femto and pico values read as farads} -body {
    lmap value {4.4103e-16 91.77a 0.2fF 1.5p} {format %.4g [balance::farads $value]}
} -result {4.41e-16 9.177e-17 2e-16 1.5e-12}

test farads-garbled {a value that is no number, or negative, fails} -body {
    list [catch {balance::farads 4.9x52e-16}] [catch {balance::farads -1e-18}] [catch {balance::farads abc}]
} -result {1 1 1}

test balanced {a balanced pair passes every comparison} -body {
    puts "checking balance_good.spice"
    verdicts balance_good.spice
} -result {{nqh-AL/nql-AH pass} {nqh-BL/nql-BH pass} {nqh-CLKB/nql-CLKB pass} {nqh-QH/nql-QL pass} {nqh-VDD/nql-VDD pass} {nqh-VSS/nql-VSS pass} {nqh-vdd_v/nql-vdd_v pass} {nqh total/nql total pass}}

test balanced-sums {lines of one net pair add up, in either net order, and the totals hold the mutual capacitance} -body {
    set results [balance::check $cases/balance_good.spice sdl_and2_1 $and2]
    set clkb [lindex $results 2]
    set total [lindex $results end]
    lmap value [list [dict get $clkb a] [dict get $clkb b] [dict get $total a] [dict get $total b]] {
        format %.2f [expr {$value * 1e18}]
    }
} -result {120.00 120.00 2030.48 2048.96}

test ratio-past {10% past above the floor fails in both orders, 10% inside passes} -body {
    verdicts balance_ratio.spice
} -result {{nqh-CLKB/nql-CLKB pass} {nqh-VDD/nql-VDD fail} {nqh-VSS/nql-VSS fail} {nqh-vdd_v/nql-vdd_v pass} {nqh total/nql total pass}}

test ratio-nodes-swapped {naming the pair the other way round gives the same verdicts} -body {
    verdicts balance_ratio.spice {{nodes {nql nqh} mirror {QH QL AL AH BL BH}}}
} -result {{nql-CLKB/nqh-CLKB pass} {nql-VDD/nqh-VDD fail} {nql-VSS/nqh-VSS fail} {nql-vdd_v/nqh-vdd_v pass} {nql total/nqh total pass}}

test ratio-bound {the bound is 10% of the larger value} -body {
    set result [lindex [balance::check $cases/balance_ratio.spice sdl_and2_1 $and2] 1]
    format %.2f [expr {[dict get $result bound] * 1e18}]
} -result 33.40

test floor {small values 20.5 aF apart fail in both orders; 19.5 aF apart pass, though past 10%} -body {
    verdicts balance_floor.spice
} -result {{nqh-CLKB/nql-CLKB pass} {nqh-VDD/nql-VDD fail} {nqh-VSS/nql-VSS fail} {nqh total/nql total pass}}

test mirror {nqh to QH is held against nql to QL, and AL against AH} -body {
    verdicts balance_mirror.spice
} -result {{nqh-AL/nql-AH pass} {nqh-QH/nql-QL fail} {nqh-QL/nql-QH pass} {nqh-VDD/nql-VDD pass} {nqh total/nql total pass}}

test mirror-either-way {a mirror map written the other way round reads the same} -body {
    verdicts balance_mirror.spice {{nodes {nqh nql} mirror {QL QH AH AL BH BL}}}
} -result {{nqh-AL/nql-AH pass} {nqh-QH/nql-QL fail} {nqh-QL/nql-QH pass} {nqh-VDD/nql-VDD pass} {nqh total/nql total pass}}

test mirror-garbled {a mirror map with an odd net, a net twice or a pair node fails} -body {
    lmap map {{QH QL AL} {QH QL QH AH} {QH nql}} {
        catch {verdicts balance_good.spice [list [list nodes {nqh nql} mirror $map]]}
    }
} -result {1 1 1}

test missing-netlist {a missing netlist fails} -body {
    verdicts no_such_netlist.spice
} -returnCodes error -match glob -result {missing netlist*}

test garbled-value {a garbled capacitor value fails} -body {
    verdicts balance_garbled_value.spice
} -returnCodes error -match glob -result {*garbled capacitance: 4.9x52e-16*}

test garbled-line {a capacitor line with a net missing fails} -body {
    verdicts balance_garbled_line.spice
} -returnCodes error -match glob -result {*garbled capacitor line*}

test no-subckt {a netlist without the subcircuit fails} -body {
    balance::check $cases/balance_good.spice sdl_xor2_1 $and2
} -returnCodes error -match glob -result {*no subcircuit sdl_xor2_1}

test no-ends {a subcircuit that never ends fails} -body {
    verdicts balance_no_ends.spice
} -returnCodes error -match glob -result {*has no .ends}

test lone-node {a pair node without any capacitance fails} -body {
    verdicts balance_lone_node.spice
} -returnCodes error -match glob -result {node nql has no capacitance*}

test pairs-in-schematics {every pair node and mirrored net is a net of its cell's schematic} -body {
    set problems {}
    dict for {cell pairs} $sdl::pairs {
        puts "checking the pairs of $cell"
        set text [views::slurp $root/cells/$cell/$cell.cdl schematic]
        foreach pair $pairs {
            foreach net [concat [dict get $pair nodes] [dict get $pair mirror]] {
                if {![regexp "\[ \t\]$net\[ \t\n\]" $text]} {
                    lappend problems "$cell: $net is not in the schematic"
                }
            }
        }
    }
    set problems
} -result {}

test command-balanced {the command passes a balanced netlist} -body {
    lassign [run $root/scripts/balance.tcl $cases/balance_good.spice sdl_and2_1] code output
    list $code [lindex [split $output \n] end]
} -result {0 {balance: sdl_and2_1: 8 comparisons, 0 failed}}

test command-unbalanced {the command exits 1 on a failed comparison} -body {
    lassign [run $root/scripts/balance.tcl $cases/balance_mirror.spice sdl_and2_1] code output
    list $code [lindex [split $output \n] end]
} -result {1 {balance: sdl_and2_1: 5 comparisons, 1 failed}}

test command-missing {the command exits 1 on a missing netlist or a cell without pairs} -body {
    list [lindex [run $root/scripts/balance.tcl $cases/no_such.spice sdl_and2_1] 0] \
        [lindex [run $root/scripts/balance.tcl $cases/balance_good.spice sdl_cmpg_1] 0] \
        [lindex [run $root/scripts/balance.tcl $cases/balance_good.spice] 0]
} -result {1 1 1}

test offset-missing {the offset run fails on a missing netlist} -body {
    offset::simulate $cases/no_such.spice [makeDirectory offset-[pid]]
} -returnCodes error -match glob -result {missing netlist*}

test offset-command-missing {the offset command exits 1 on a missing netlist} -body {
    lindex [run $root/scripts/offset.tcl $cases/no_such.spice [makeDirectory offset-[pid]]] 0
} -result 1

test offset-estimate {the node with more CLKB coupling ends lower, in both orders} -body {
    set caps [balance::load $cases/balance_ratio.spice sdl_and2_1]
    list [format %+.2f [expr {[offset::estimate $caps nqh nql] * 1e3}]] \
        [format %+.2f [expr {[offset::estimate $caps nql nqh] * 1e3}]]
} -result {-31.25 +31.25}

cleanupTests
