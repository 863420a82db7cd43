# Block timing: path simulation helpers and the report
source [file join [file dirname [info script]] common.tcl]
source $root/block/path_sim.tcl
source $root/block/report.tcl

test spef-caps {wire capacitance of each net, in farads, by its mapped name} -body {
    set caps [path_sim::wire_caps $cases/wires_spef.txt]
    list [format %.2e [dict get $caps A]] [format %.2e [dict get $caps n1]]
} -result {1.50e-15 2.00e-15}

test spef-missing {a missing parasitics file fails} -body {
    path_sim::wire_caps $cases/no_such_spef.txt
} -returnCodes error -match glob -result {missing parasitics*}

test spef-no-unit {parasitics without a capacitance unit fail} -body {
    path_sim::wire_caps $cases/wires_no_unit_spef.txt
} -returnCodes error -match glob -result {*no C_UNIT}

test spef-garbled {a garbled capacitance fails} -body {
    path_sim::wire_caps $cases/wires_garbled_spef.txt
} -returnCodes error -match glob -result {*has capacitance*}

test sta-path-ql {a path through stage_1/QL is timed on it, each CMP on its CMPG's rail} -body {
    path_sim::sta_path $cases/sta_path_ql.rpt
} -result {{0.1774 done_b/CMP done_b/QH} {0.3210 stage_1/QL stage_1/QL} {0.4514 done_x/CMP done_x/QL} {0.5502 stage_2/QH stage_2/QH}}

test sta-path-qh {a path through stage_1/QH is timed on QH} -body {
    path_sim::sta_path $cases/sta_path_qh.rpt
} -result {{0.1778 done_b/CMP done_b/QL} {0.3280 stage_1/QH stage_1/QH} {0.4596 done_x/CMP done_x/QH} {0.5547 stage_2/QL stage_2/QL}}

test sta-path-both {a report through both rails of stage 1 fails, in either order} -body {
    list [catch {path_sim::sta_path $cases/sta_path_both.rpt} first] [string match "*passes stage_1/QH and stage_1/QL" $first] \
        [catch {path_sim::sta_path $cases/sta_path_both_swapped.rpt} second] [string match "*passes stage_1/QH and stage_1/QL" $second]
} -result {1 1 1 1}

test sta-short {a path that misses a point fails} -body {
    path_sim::sta_path $cases/sta_path_short.rpt
} -returnCodes error -match glob -result {*passes none of done_b/QH done_b/QL}

test sta-no-rails {a report without the CMPGs' input pins fails} -body {
    path_sim::sta_path $cases/sta_path.rpt
} -returnCodes error -match glob -result {*passes none of done_b/QH done_b/QL}

test sta-nets-each-order {each point is simulated on the net of the pin that STA passes} -body {
    set instances [netlist::load $root/block/library.v library]
    lmap path {sta_path_ql.rpt sta_path_qh.rpt} {
        lmap point [path_sim::sta_path $cases/$path] {
            lmap pin [lrange $point 1 2] {path_sim::net $instances $pin}
        }
    }
} -result {{{CMP1 BH} {XL XL} {CMP2 XL} {ZH ZH}} {{CMP1 BL} {XH XH} {CMP2 XH} {ZL ZL}}}

test sta-net-missing {a pin that the block lacks fails} -body {
    path_sim::net [netlist::load $root/block/library.v library] stage_3/QL
} -returnCodes error -result {the block has no pin stage_3/QL}

# Cycles of the simulation

set waves [measure::read_wrdata $cases/path_two_cycles.txt]
set times [dict get $waves time]

test cycles-two {each cycle runs from CLK's rise to its next fall, the last to the end} -body {
    lmap cycle [path_sim::cycles $times [dict get $waves v(clk)] 0.6] {lmap at $cycle {format %.2f [expr {$at * 1e9}]}}
} -result {{2.05 3.05} {4.05 5.00}}

test cycles-no-clock {a CLK that never rises fails} -body {
    path_sim::cycles $times [lrepeat [llength $times] 0.0] 0.6
} -returnCodes error -result {CLK never rises}

test cycle-each-rail {a point is timed in the cycle of its rail, the first or the second} -body {
    set cycles [path_sim::cycles $times [dict get $waves v(clk)] 0.6]
    lmap rail {v(xl) v(xh)} {
        set cycle [path_sim::rising_cycle $times [list [dict get $waves $rail]] $cycles 0.6]
        list [format %.3f [path_sim::arrival $times [dict get $waves $rail] $cycle rise 0.6]] \
            [format %.3f [path_sim::arrival $times [dict get $waves v(cmp)] $cycle fall 0.6]]
    }
} -result {{0.300 0.200} {0.400 0.300}}

test cycle-all-rails {rails that never rise in one cycle together fail} -body {
    set cycles [path_sim::cycles $times [dict get $waves v(clk)] 0.6]
    path_sim::rising_cycle $times [list [dict get $waves v(xl)] [dict get $waves v(xh)]] $cycles 0.6
} -returnCodes error -result {no cycle in which all of them rise}

test cycle-no-edge {an edge outside the cycle fails} -body {
    set cycles [path_sim::cycles $times [dict get $waves v(clk)] 0.6]
    path_sim::arrival $times [dict get $waves v(xh)] [lindex $cycles 0] rise 0.6
} -returnCodes error -match glob -result {no rise inside the cycle*}

test wave-missing {a net without a waveform fails} -body {
    path_sim::wave $waves ZL
} -returnCodes error -result {no waveform of ZL}

test input-source {a register input takes its next value 800 ps before CLK falls} -body {
    path_sim::input_source B {0 1} {1e-9 4e-9} 1.2
} -result {vb B 0 PWL(0 0.0 3.2n 0.0 3.25n 1.2)}

# Settled overlap current over 500 ps that end 100 ps before the cycle does

proc step_current {after level} {
    set times {}
    set values {}
    for {set step 0} {$step <= 400} {incr step} {
        set t [expr {$step * 10e-12}]
        lappend times $t
        lappend values [expr {$t > $after ? $level : 60e-6}]
    }
    return [list $times $values]
}

test settled-flat {a flat current is its own settled value} -body {
    lassign [step_current 4e-9 60e-6] times values
    format %.2f [path_sim::settled $times $values {2e-9 4e-9}]
} -result 60.00

test settled-moving {a current that still moves by 2.4% fails, and by 1.5% passes} -body {
    lassign [step_current 3.65e-9 61.5e-6] times moving
    lassign [step_current 3.65e-9 60.9e-6] times steady
    list [catch {path_sim::settled $times $moving {2e-9 4e-9}} message] [string match {current still moves*} $message] \
        [format %.1f [path_sim::settled $times $steady {2e-9 4e-9}]]
} -result {1 1 60.4}

test settled-falling {a current that falls by 2.4% fails too} -body {
    lassign [step_current 3.65e-9 58.5e-6] times values
    path_sim::settled $times $values {2e-9 4e-9}
} -returnCodes error -match glob -result {current still moves*}

test settled-short {a cycle shorter than the window fails} -body {
    lassign [step_current 4e-9 60e-6] times values
    path_sim::settled $times $values {3.5e-9 4e-9}
} -returnCodes error -match glob -result {*too short to settle}

# Completion margins from OpenSTA's arrivals

test sta-arrivals {each CMP's fall through each rail and every input's rise, in ns} -body {
    set arrivals [path_sim::sta_arrivals $cases/sta_path_arrivals.rpt]
    list [dict get $arrivals completion done_x/QL] [dict get $arrivals completion done_x/QH] \
        [dict get $arrivals arrival stage_2/AH] [dict size [dict get $arrivals arrival]]
} -result {0.4420 0.4577 0.3468 16}

test sta-arrivals-missing {a report without the arrivals section, or no report, fails} -body {
    list [catch {path_sim::sta_arrivals $cases/sta_path.rpt} first] [string match "*has no completion arrivals" $first] \
        [catch {path_sim::sta_arrivals $cases/no_such.rpt} second] [string match "missing timing report*" $second]
} -result {1 1 1 1}

test sta-arrivals-garbled {a time that is no number fails} -body {
    path_sim::sta_arrivals $cases/sta_path_arrivals_garbled.rpt
} -returnCodes error -match glob -result {*garbled time 'fast' for stage_2/BH}

test sta-arrivals-unparsed {a line without its time fails} -body {
    path_sim::sta_arrivals $cases/sta_path_arrivals_unparsed.rpt
} -returnCodes error -match glob -result {*unparsed line 'completion done_x/QL'}

test sta-margin-latest {OpenSTA's margin runs from the later pin, in either order} -body {
    set early [dict create completion {done_x/QH 0.4577} arrival {stage_2/AH 0.3468 stage_2/BH 0.0953}]
    set late [dict create completion {done_x/QH 0.4577} arrival {stage_2/AH 0.0953 stage_2/BH 0.3468}]
    lmap arrivals [list $early $late] {
        lmap pins {{stage_2/AH stage_2/BH} {stage_2/BH stage_2/AH}} {
            format %.1f [path_sim::sta_margin $arrivals done_x/QH $pins]
        }
    }
} -result {{110.9 110.9} {110.9 110.9}}

test sta-margin-missing {a rail or pin that OpenSTA does not time fails} -body {
    set arrivals [path_sim::sta_arrivals $cases/sta_path_arrivals.rpt]
    list [catch {path_sim::sta_margin $arrivals done_y/QH {stage_2/AH}} first] $first \
        [catch {path_sim::sta_margin $arrivals done_x/QH {stage_3/AH}} second] $second
} -result {1 {OpenSTA gives no completion through done_y/QH} 1 {OpenSTA gives no arrival at stage_3/AH}}

test pairs {a stage's input pairs, without supplies, precharge or outputs} -body {
    path_sim::pairs {AH AL BH BL CLKB QH QL VDD VSS} CLKB {QH QL}
} -result {{AH AL} {BH BL}}

test pairs-garbled {a port that is no rail, or a pair without its low rail, fails} -body {
    list [catch {path_sim::pairs {AH AL CIN CLKB QH QL} CLKB {QH QL}} first] $first \
        [catch {path_sim::pairs {AH BH BL CLKB QH QL} CLKB {QH QL}} second] $second
} -result {1 {port CIN is no rail of a pair} 1 {pair A has no rail AL}}

# Simulated margins on waveforms with 20 ps edges, two cycles from 1 ns and 3 ns

proc edges_wave {times edges} {
    lmap t $times {
        set level 0.0
        foreach {at direction} $edges {
            if {$t < $at - 10e-12} break
            set ramp [expr {min(1.0, ($t - $at + 10e-12) / 20e-12)}]
            set level [expr {$direction eq "rise" ? 1.2 * $ramp : 1.2 * (1.0 - $ramp)}]
        }
        set level
    }
}

set edge_times {}
for {set step 0} {$step <= 500} {incr step} {lappend edge_times [expr {$step * 10e-12}]}
set edge_cycles {{1e-9 2e-9} {3e-9 5e-9}}
set edge_waves [dict create \
    XH  [edges_wave $edge_times {3.35e-9 rise 4.5e-9 fall}] \
    XL  [edges_wave $edge_times {1.30e-9 rise 1.5e-9 fall}] \
    CH  [edges_wave $edge_times {1.10e-9 rise 1.5e-9 fall 3.40e-9 rise 4.5e-9 fall}] \
    CL  [lrepeat 501 0.0] \
    CMP [edges_wave $edge_times {0 rise 1.45e-9 fall 1.6e-9 rise 3.55e-9 fall}] \
    BOTH [edges_wave $edge_times {1.2e-9 rise}]]

test resolved-each-cycle {the rail of each pair that rises in each cycle} -body {
    lmap cycle $edge_cycles {path_sim::resolved $edge_times $edge_waves {{XH XL} {CH CL}} $cycle 0.6}
} -result {{XL CH} {XH CH}}

test resolved-neither {a pair that resolves to neither rail fails} -body {
    path_sim::resolved $edge_times $edge_waves {{CL CL}} [lindex $edge_cycles 0] 0.6
} -returnCodes error -match glob -result {pair CL/CL resolves to neither rail*}

test resolved-both {a pair that resolves to both rails fails} -body {
    path_sim::resolved $edge_times $edge_waves {{XL BOTH}} [lindex $edge_cycles 0] 0.6
} -returnCodes error -match glob -result {pair XL/BOTH resolves to both rails*}

test margin-latest {the simulated margin runs from the later rail, in either order and either cycle} -body {
    lmap cycle $edge_cycles rails {{XL CH} {XH CH}} {
        lmap order [list $rails [lreverse $rails]] {
            format %.1f [path_sim::margin $edge_times $edge_waves CMP $order $cycle 0.6]
        }
    }
} -result {{150.0 150.0} {150.0 150.0}}

test margin-no-fall {a CMP that does not fall inside the cycle fails} -body {
    path_sim::margin $edge_times $edge_waves XH {XL} [lindex $edge_cycles 0] 0.6
} -returnCodes error -match glob -result {no fall*}

test margin-just-past {a margin 20.1% longer than OpenSTA's fails and one 19.9% longer passes} -body {
    set past [path_sim::error_pct 110.9 133.2]
    set inside [path_sim::error_pct 110.9 132.97]
    list [format %.1f $past] [path_sim::verdict [list 5.2 $past] 20 0] [path_sim::verdict [list $past 5.2] 20 0] \
        [format %.1f $inside] [path_sim::verdict [list $inside 5.2] 20 0]
} -result {20.1 3 3 19.9 0}

test error-sense {a later simulation is positive and an earlier one negative} -body {
    list [format %.1f [path_sim::error_pct 0.5 0.6]] [format %.1f [path_sim::error_pct 0.6 0.5]]
} -result {20.0 -16.7}

test error-garbled {a garbled or zero arrival fails} -body {
    list [catch {path_sim::error_pct 0 0.5}] [catch {path_sim::error_pct 0.5 fast}]
} -result {1 1}

test verdict-past {1% past the limit fails, in either order and either sign} -body {
    list [path_sim::verdict {5 -21} 20 0] [path_sim::verdict {-21 5} 20 0] [path_sim::verdict {20 -20} 20 0]
} -result {3 3 0}

test verdict-listed {a listed miss passes} -body {
    path_sim::verdict {38 5} 20 1
} -result 0

test listed-miss {the miss counts as listed only under its own key} -body {
    list [path_sim::listed $cases/pending_listed] [path_sim::listed $cases/pending_unlisted]
} -result {1 0}

test listed-missing {a missing pending list fails} -body {
    path_sim::listed $cases/no_such_pending
} -returnCodes error -match glob -result {missing pending list*}

test project-cells {the block's own cells are listed once each, kit cells left out} -body {
    path_sim::project_cells [dict create a {type sdl_and2_1 pins {}} b {type sg13g2_inv_1 pins {}} \
        c {type sdl_cmpg_1 pins {}} d {type sdl_and2_1 pins {}}]
} -result {sdl_and2_1 sdl_cmpg_1}

set scratch [makeDirectory block]

test report-missing-compare {the report fails without the path simulation} -body {
    catch {exec [info nameofexecutable] $root/block/report.tcl $scratch/report.md run $cases/no_such.tcl typ=$cases/sta_path.rpt} message
} -result 1

test report-garbled-sta {the report fails on a timing report with no arrival} -body {
    catch {exec [info nameofexecutable] $root/block/report.tcl $scratch/report.md run $cases/result_garbled.tcl typ=$cases/wires_spef.txt} message
} -result 1

test report-writes {the report holds both methods' figures, the rail and the pin's capacitance from Liberty} -body {
    set compare [makeFile [list limit 20 corner typ_1p20V_25C cycles {{A 1 B 0 C 1} {A 1 B 1 C 1}} \
        rows {{{first CMP falls} 0.29 0.40 38.0 done_b/QH}} probe {stage_1 BL} probe_cell sdl_and2_1 \
        peak_ua 59.0 settled_ua 61.0 margins {{{stage 1} 1 done_b/QL {stage_1/AH stage_1/BL} 72.5 71.4 -1.5}}] compare.tcl $scratch]
    exec [info nameofexecutable] $root/block/report.tcl $scratch/report.md "a test run" $compare typ=$cases/sta_path.rpt
    set in [open $scratch/report.md]
    set text [read $in]
    close $in
    set cap [format %.2f [pin_capacitance $root/lib/sdl_typ_1p20V_25C.lib sdl_and2_1 BL]]
    list [string match "*| typ | 0.290 | 0.430 | 0.550 | 0.640 |*" $text] [string match "*| first CMP falls | `done_b/QH` | 0.290 | 0.400 | +38.0% |*" $text] \
        [string match "*| stage 1 | 1 | `done_b/QL` | `stage_1/AH`, `stage_1/BL` | 72 | 71 | -1.5% |*" $text] [string match "*peaks at 59 uA*" $text] [string match "*settles at 61 uA*" $text] \
        [string match "*as its $cap fF*" $text] [string match "*0.8 fF*" $text] [string match "*A = 1, B = 0 and C = 1, then A = 1, B = 1 and C = 1*" $text]
} -result {1 1 1 1 1 1 0 1}

test report-past-limit {figures past the limit are named, one just inside is not} -body {
    set compare [makeFile [list limit 20 corner typ_1p20V_25C cycles {{A 1 B 0 C 1}} \
        rows {{{first CMP falls} 0.29 0.35 20.0 done_b/QH}} probe {stage_1 BL} probe_cell sdl_and2_1 \
        peak_ua 59.0 settled_ua 61.0 margins {{{stage 1} 1 done_b/QL {stage_1/AH stage_1/BL} 72.5 71.4 -1.5} \
        {{stage 2} 2 done_x/QH {stage_2/AH stage_2/BH} 100 121 21.0}}] past.tcl $scratch]
    exec [info nameofexecutable] $root/block/report.tcl $scratch/report.md "a test run" $compare typ=$cases/sta_path.rpt
    set in [open $scratch/report.md]
    set text [read $in]
    close $in
    list [string match "*Past the limit: stage 2 in cycle 2 (+21.0%).*" $text] [string match "*Past the limit:*first CMP*" $text]
} -result {1 0}

test report-no-margins {a path simulation without margins is garbled} -body {
    set compare [makeFile [list limit 20 corner typ_1p20V_25C cycles {{A 1 B 0 C 1}} rows {} probe {stage_1 BL} probe_cell sdl_and2_1 peak_ua 59.0 settled_ua 61.0] old.tcl $scratch]
    catch {exec [info nameofexecutable] $root/block/report.tcl $scratch/report.md run $compare typ=$cases/sta_path.rpt}
} -result 1

test report-old-margins {margin rows without their cycle, rail and pins are garbled} -body {
    set compare [makeFile [list limit 20 corner typ_1p20V_25C cycles {{A 1 B 0 C 1}} rows {} probe {stage_1 BL} probe_cell sdl_and2_1 \
        peak_ua 59.0 settled_ua 61.0 margins {{{stage 1} 72.5 71.4 -1.5}}] old_margins.tcl $scratch]
    catch {exec [info nameofexecutable] $root/block/report.tcl $scratch/report.md run $compare typ=$cases/sta_path.rpt} message
    string match "*has a margin row*" $message
} -result 1

test report-no-settled {a path simulation without the settled current is garbled} -body {
    set compare [makeFile [list limit 20 corner typ_1p20V_25C cycles {{A 1 B 0 C 1}} rows {} probe {stage_1 BL} probe_cell sdl_and2_1 peak_ua 59.0 margins {}] no_settled.tcl $scratch]
    catch {exec [info nameofexecutable] $root/block/report.tcl $scratch/report.md run $compare typ=$cases/sta_path.rpt} message
    string match "*has no settled_ua*" $message
} -result 1

test report-no-liberty {a corner without Liberty fails the report} -body {
    set compare [makeFile [list limit 20 corner fast_1p32V_m40C cycles {{A 1 B 0 C 1}} rows {} probe {stage_1 BL} probe_cell sdl_and2_1 peak_ua 59.0 settled_ua 61.0 margins {}] fast.tcl $scratch]
    catch {exec [info nameofexecutable] $root/block/report.tcl $scratch/report.md run $compare typ=$cases/sta_path.rpt} message
    string match "*missing Liberty*sdl_fast_1p32V_m40C.lib*" $message
} -result 1

test report-both-rails {an OpenSTA report through both rails of stage 1 fails the report} -body {
    block_report $root run nothing.tcl [list typ=$cases/sta_path_both.rpt]
} -returnCodes error -result {the path passes stage_1/QH and stage_1/QL}

# Pin capacitance from Liberty

test liberty-each-cell {each cell's own pin, whichever comes first} -body {
    list [format %.2f [pin_capacitance $cases/liberty_pins.lib sdl_small BL]] [format %.2f [pin_capacitance $cases/liberty_pins.lib sdl_large BL]] \
        [format %.2f [pin_capacitance $cases/liberty_pins.lib sdl_large BH]]
} -result {0.69 1.20 3.00}

test liberty-ff {a library in fF needs no scaling} -body {
    format %.2f [pin_capacitance $cases/liberty_ff.lib sdl_small BL]
} -result 0.69

test liberty-project {the first stage's BL in the project's typical Liberty} -body {
    expr {[pin_capacitance $root/lib/sdl_typ_1p20V_25C.lib sdl_and2_1 BL] > 0}
} -result 1

test liberty-missing {a missing Liberty file fails} -body {
    pin_capacitance $cases/no_such.lib sdl_small BL
} -returnCodes error -match glob -result {missing Liberty*}

test liberty-no-cell {a cell that the library lacks fails} -body {
    pin_capacitance $cases/liberty_pins.lib sdl_and2_1 BL
} -returnCodes error -match glob -result {*has no cell sdl_and2_1}

test liberty-no-pin {a pin that the cell lacks fails} -body {
    pin_capacitance $cases/liberty_pins.lib sdl_small AH
} -returnCodes error -match glob -result {*has no pin AH in cell sdl_small}

test liberty-rise-only {a pin with only a rise capacitance fails} -body {
    pin_capacitance $cases/liberty_pins.lib sdl_no_cap BL
} -returnCodes error -match glob -result {*has no capacitance for sdl_no_cap/BL}

test liberty-garbled {a capacitance that is no number fails} -body {
    pin_capacitance $cases/liberty_pins.lib sdl_garbled BL
} -returnCodes error -match glob -result {*garbled capacitance 'small'*}

test liberty-no-unit {a library without a capacitance unit fails} -body {
    pin_capacitance $cases/liberty_no_unit.lib sdl_small BL
} -returnCodes error -match glob -result {*has no capacitive_load_unit*}

removeDirectory block
cleanupTests
