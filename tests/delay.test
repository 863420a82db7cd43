# Delay bench and its Liberty check
source [file join [file dirname [info script]] common.tcl]
source $root/bench/delay.tcl
source $root/bench/delay_check.tcl

set kit_liberty_dir $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set and2_ports [char::netlist_ports $root/cells/sdl_and2_1/sdl_and2_1.cdl sdl_and2_1]
set cmpg_ports [char::netlist_ports $root/cells/sdl_cmpg_1/sdl_cmpg_1.cdl sdl_cmpg_1]
set and2_spec [char::read_arcs $root/cells/sdl_and2_1/sdl_and2_1.arcs]

# Run the check's Liberty side on the small cases with a reduced set of gates
proc small_liberty {sdl_path {inputs {QH QL}}} {
    global cases
    set saved [list $delay_check::gates $delay_check::kit_gates $delay_check::carry $delay_check::completion]
    set delay_check::gates {and2 {cell sdl_and2_1 outputs {QH} pairs {a}}}
    set delay_check::kit_gates {xor2 {cell sg13g2_xor2_1 inputs {A {!B B}}}}
    dict set delay_check::carry bits 2
    dict set delay_check::completion inputs $inputs
    set status [catch {
        delay_check::liberty [delay_check::library $sdl_path] [delay_check::library $cases/delay_kit.lib] 0.05 0.003
    } result]
    lassign $saved delay_check::gates delay_check::kit_gates delay_check::carry delay_check::completion
    if {$status} {error $result}
    return [dict map {name value} $result {format %.2f $value}]
}

# Sources and instances

test source-ramp {a 50 ps slew is a full ramp of 83.3 ps about the 50% time} -body {
    delay::source x x 1.2 0 {1.5e-9}
} -result {vx x 0 PWL(0 0 1.45833e-09 0 1.54167e-09 1.2)}

test source-back {a source toggles back at its second time, from a high start too} -body {
    list [delay::source x x 1.2 0 {1.5e-9 2.3e-9}] [delay::source y y 1.08 1 {}]
} -result {{vx x 0 PWL(0 0 1.45833e-09 0 1.54167e-09 1.2 2.25833e-09 1.2 2.34167e-09 0)} {vy y 0 PWL(0 1.08)}}

test source-overlap {edges closer than a ramp fail} -body {
    delay::source x x 1.2 0 {1.5e-9 1.55e-9}
} -returnCodes error -match glob -result {source x: edges at * overlap}

test instance-ports {pins go to their nodes in the netlist's port order, supplies to vdd and ground} -body {
    delay::instance d sdl_cmpg_1 $cmpg_ports {CMP n4 QL n2 QH n1 CLK n3}
} -result {xd n1 n2 n3 n4 vdd 0 sdl_cmpg_1}

test instance-unwired {a port without a node fails} -body {
    delay::instance d sdl_cmpg_1 $cmpg_ports {QH n1 QL n2 CLK n3}
} -returnCodes error -result {sdl_cmpg_1 port CMP has no node in case d}

test instance-unknown {a pin the cell lacks fails} -body {
    delay::instance d sdl_cmpg_1 $cmpg_ports {QH n1 QL n2 CLK n3 CMP n4 Y n5}
} -returnCodes error -result {case d names pin Y, which sdl_cmpg_1 does not have}

test high-rail-both {either rail of a pair can be the high one} -body {
    list [delay::high_rail {AH 1 AL 0} {AH AL}] [delay::high_rail {AH 0 AL 1} {AH AL}]
} -result {AH AL}

test high-rail-unresolved {an empty or doubly high pair, or one the state leaves out, fails} -body {
    list [catch {delay::high_rail {AH 0 AL 0} {AH AL}}] [catch {delay::high_rail {AH 1 AL 1} {AH AL}}] \
        [catch {delay::high_rail {AH 1} {AH AL}}]
} -result {1 1 1}

# Cases

test gate-cases-count {sdl_and2_1 runs each of its four clock-arc states from CLKB and from each pair} -body {
    set cases_and2 [delay::gate_cases and2 {cell sdl_and2_1 outputs {QH QL} pairs {AH BH}} $and2_spec $and2_ports $cmpg_ports 1.2]
    lsort -unique [lmap case $cases_and2 {dict get $case figure}]
} -result {and2_a_qh_ps and2_a_ql_ps and2_b_qh_ps and2_b_ql_ps and2_clkb_qh_ps and2_clkb_ql_ps}

test gate-cases-clock {a CLKB case falls at the edge, after both pairs resolved early} -body {
    set case [lindex [delay::gate_cases and2 {cell sdl_and2_1 outputs {QH} pairs {}} $and2_spec $and2_ports $cmpg_ports 1.2] 0]
    set lines [dict get $case lines]
    list [dict get $case measures] \
        [lsearch -inline $lines {vand2_0_AH *}] [lsearch -inline $lines {vand2_0_CLKB *}] [lsearch -inline $lines {cand2_0_QL *}]
} -result {{{and2_0_CLKB fall and2_0_QH rise}} {vand2_0_AH and2_0_AH 0 PWL(0 0 4.58333e-10 0 5.41667e-10 1.2)} {vand2_0_CLKB and2_0_CLKB 0 PWL(0 1.2 1.45833e-09 1.2 1.54167e-09 0)} {cand2_0_QL and2_0_QL 0 3e-15}}

test gate-cases-completion {a pair case rises its rail at the edge into a CMPG whose CMP clocks the gate} -body {
    set case [lindex [delay::gate_cases and2 {cell sdl_and2_1 outputs {QL} pairs {BH}} $and2_spec $and2_ports $cmpg_ports 1.2] 1]
    set lines [dict get $case lines]
    list [dict get $case figure] [dict get $case measures] [lsearch -inline $lines {xand2_1_done *}] \
        [lsearch -inline $lines {vand2_1_BL *}] [lsearch -inline $lines {vand2_1_AL *}]
} -result {and2_b_ql_ps {{and2_1_BL rise and2_1_QL rise}} {xand2_1_done and2_1_BH and2_1_BL clk and2_1_CLKB vdd 0 sdl_cmpg_1} {vand2_1_BL and2_1_BL 0 PWL(0 0 1.45833e-09 0 1.54167e-09 1.2)} {vand2_1_AL and2_1_AL 0 PWL(0 0 4.58333e-10 0 5.41667e-10 1.2)}}

test gate-cases-no-pair {a last pair the cell does not have fails} -body {
    delay::gate_cases and2 {cell sdl_and2_1 outputs {QH} pairs {CH}} $and2_spec $and2_ports $cmpg_ports 1.2
} -returnCodes error -result {sdl_and2_1 has no pair with the high rail CH}

test gate-cases-no-output {an output without a clock arc fails} -body {
    delay::gate_cases and2 {cell sdl_and2_1 outputs {QX} pairs {}} $and2_spec $and2_ports $cmpg_ports 1.2
} -returnCodes error -result {sdl_and2_1 has no clock arc of QX}

test kit-cases-sense {a negative arc measures the input's fall to the output's rise} -body {
    set ports [dict create sg13g2_and2_1 {X A B VDD VSS} sg13g2_xor2_1 {X A B VDD VSS}]
    set kit [delay::kit_cases $ports 1.2]
    list [llength $kit] [dict get [lindex $kit 0] measures] [dict get [lindex $kit 6] figure] [dict get [lindex $kit 6] measures]
} -result {12 {{kit_and2_0_A rise kit_and2_0_x rise}} kit_xor2_a_rise_ps {{kit_xor2_3_A fall kit_xor2_3_x rise}}}

test carry-cases-chain {bit 0 generates from B1, the others pass the carry from A2 to X} -body {
    set carry [delay::carry_cases [dict create sg13g2_a21o_1 {X A1 A2 B1 VDD VSS}] 1.2]
    set lines [dict get [lindex $carry 0] lines]
    list [lsearch -all -inline $lines {xcarry_*}] [dict get [lindex $carry 1] measures]
} -result {{{xcarry_0 carry_c1 carry_low carry_low carry_g0 vdd 0 sg13g2_a21o_1} {xcarry_1 carry_c2 carry_high carry_c1 carry_low vdd 0 sg13g2_a21o_1} {xcarry_2 carry_c3 carry_high carry_c2 carry_low vdd 0 sg13g2_a21o_1} {xcarry_3 carry_c4 carry_high carry_c3 carry_low vdd 0 sg13g2_a21o_1}} {{carry_g0 fall carry_c4 fall}}}

# Figures of the bench

test figures-slowest {each figure is its slowest case, in either order, in ps} -body {
    set two [list [dict create figure x_ps measures {{a rise b rise}}] [dict create figure x_ps measures {{c rise d rise}}]]
    list [delay::figures $two {70e-12 90e-12}] [delay::figures $two {90e-12 70e-12}]
} -result {{x_ps 90.0} {x_ps 90.0}}

test figures-negative {an output that moves before its input fails} -body {
    delay::figures [list [dict create figure x_ps measures {{a rise b rise}}]] {-5e-12}
} -returnCodes error -match glob -result {x_ps: the output moved before its input*}

test figures-count {more delays than measurements fail} -body {
    delay::figures [list [dict create figure x_ps measures {{a rise b rise}}]] {5e-12 6e-12}
} -returnCodes error -result {2 delays for 1 measurements}

test read-log {delays come from the echoed case lines in order} -body {
    delay::read_log "m0 = 1\ncase 1 2.5e-11\ncase 0 7e-11\n" 2
} -result {7e-11 2.5e-11}

test read-log-missing {a measurement without its line, or a NaN, fails} -body {
    list [catch {delay::read_log "case 0 7e-11\n" 2} message] $message [catch {delay::read_log "case 0 nan\n" 1}]
} -result {1 {measurement 1 found no delay} 1}

test cases-missing-netlist {a netlist missing from the extracted folder fails} -body {
    delay::cases $root [makeDirectory delay_empty] $cases/delay_open/cells.spice 1.2
} -returnCodes error -match glob -result {missing netlist (from signoff extract): */sdl_mcc4_1.spice}

test bench-no-signoff {the bench outside signoff exits 1} -body {
    set status [catch {exec env -u SIGNOFF_CORNER [info nameofexecutable] $root/bench/delay.tcl} message options]
    list $status [lindex [dict get $options -errorcode] end] [string match "*SIGNOFF_CORNER is not set*" $message]
} -result {1 1 1}

test bench-failed-measure {a simulation whose outputs never move fails the bench} -body {
    set folder [makeDirectory delay_open_run]
    array set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_CORNER) typ_1p20V_25C
    set env(SIGNOFF_VDD) 1.2
    set env(SIGNOFF_HEADER) $cases/delay_open/header.spice
    set env(SIGNOFF_NETLIST) $cases/delay_open/cells.spice
    set env(SIGNOFF_DIR) $folder
    set status [catch {delay::main $root $cases/delay_open} message]
    foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {unset env($name)}
    array set env [array get saved]
    list $status [string match "ngspice failed: Error: measure*" $message]
} -result {1 1}

# Liberty side of the check

test interpolate-hand {the middle of a 2 by 2 table is the mean of its corners} -body {
    delay_check::interpolate {0 1} {0 2} {{1 3} {5 7}} 0.5 1
} -result 4.0

test interpolate-grid {a grid point gives its own entry} -body {
    delay_check::interpolate {0.02 0.05 0.1} {0.001 0.003} {{1 2} {3 4} {5 6}} 0.05 0.003
} -result 4.0

test interpolate-outside {a point off the grid fails on either axis} -body {
    list [catch {delay_check::interpolate {0 1} {0 2} {{1 3} {5 7}} 1.1 1}] \
        [catch {delay_check::interpolate {0 1} {0 2} {{1 3} {5 7}} 0.5 -0.1}]
} -result {1 1}

test interpolate-garbled {a falling index or a short row fails} -body {
    list [catch {delay_check::interpolate {1 0} {0 2} {{1 3} {5 7}} 0.5 1}] \
        [catch {delay_check::interpolate {0 1} {0 2} {{1 3} {5}} 0.5 1}]
} -result {1 1}

test liberty-hand {each figure of the small case, against a hand calculation} -body {
    # clock: 0.06 + 0.04 * 0.375 + 0.04 * 0.2222 = 83.89 ps
    # through the CMPG from QL (the slower): 0.06 + 0.04 * 0.375 + 0.05 * 0.4444 = 97.22 ps with a
    # transition of 75.28 ps, then 0.06 + 0.04 * 0.6910 + 0.04 * 0.2222 = 96.53 ps
    # kit xor2: rise is the slower of 93.89 (!B) and 103.89 (B), fall of 73.89 (!B) and 63.89 (B)
    # carry rise: 79.44 ps into 2 fF, transition 41.94 ps, then 69.86 ps; fall: 78.33 into 4 fF,
    # transition 60.83 ps, then 89.31 ps
    small_liberty $cases/delay_sdl.lib
} -result {and2_clkb_qh_ps 83.89 and2_a_qh_ps 193.75 kit_xor2_a_rise_ps 103.89 kit_xor2_a_fall_ps 73.89 kit_carry_rise_ps 149.31 kit_carry_fall_ps 167.64}

test liberty-order {the slower CMPG input is taken in either order} -body {
    dict get [small_liberty $cases/delay_sdl.lib {QL QH}] and2_a_qh_ps
} -result 193.75

test liberty-project-grid {the committed Liberty gives its own entry at 50 ps and 3 fF} -body {
    set library [delay_check::library $root/lib/sdl_typ_1p20V_25C.lib]
    set cell [second::child $library cell sdl_and2_1]
    set timing [lindex [delay_check::timings $cell QH CLKB {}] 0]
    set row [delay_check::numbers [lindex [second::attribute [second::child $timing cell_rise ""] values] 1] row]
    expr {[delay_check::lookup $library $timing cell_rise 0.05 0.003] == [lindex $row 1]}
} -result 1

test liberty-kit-when {the kit's a21o has exactly one B1 arc where neither A input is high} -body {
    set library [delay_check::library $kit_liberty_dir/sg13g2_stdcell_typ_1p20V_25C.lib]
    llength [delay_check::timings [second::child $library cell sg13g2_a21o_1] X B1 {{(!A1*!A2)}}]
} -result 1

test liberty-when-missing {a condition the Liberty lacks, or holds twice, fails} -body {
    set library [delay_check::library $cases/delay_kit.lib]
    set cell [second::child $library cell sg13g2_xor2_1]
    list [catch {delay_check::timings $cell X A {C}} first] $first [catch {delay_check::timings $cell X B {!A}} second] $second
} -result {1 {sg13g2_xor2_1 has 0 arcs from A to X when C, not one} 1 {sg13g2_xor2_1 has 2 arcs from B to X when !A, not one}}

test liberty-no-arc {an input without arcs fails} -body {
    set library [delay_check::library $cases/delay_kit.lib]
    delay_check::timings [second::child $library cell sg13g2_xor2_1] X C {}
} -returnCodes error -result {sg13g2_xor2_1 has no arc from C to X}

test liberty-capacitance {a pin's edge capacitance is taken before its mean} -body {
    set cell [second::child [delay_check::library $cases/delay_kit.lib] cell sg13g2_xor2_1]
    set carry [second::child [delay_check::library $cases/delay_kit.lib] cell sg13g2_a21o_1]
    list [delay_check::capacitance $carry A2 rise] [delay_check::capacitance $carry A2 fall] \
        [delay_check::capacitance $cell A rise] [catch {delay_check::capacitance $cell B rise}]
} -result {0.002 0.004 0.003 1}

test liberty-units {a Liberty in ps or fF fails} -body {
    list [catch {delay_check::library $cases/delay_sdl_ps.lib} first] $first [catch {delay_check::library $cases/delay_sdl_ff.lib}]
} -match glob -result {1 {*time unit is not 1ns} 1}

test liberty-axes {a template with its axes swapped fails} -body {
    small_liberty $cases/delay_sdl_axes.lib
} -returnCodes error -result {template delay_2x2 is not over input_net_transition and total_output_net_capacitance}

test liberty-garbled {a table entry that is no number fails} -body {
    small_liberty $cases/delay_sdl_garbled.lib
} -returnCodes error -result {garbled cell_rise values: 'x'}

test liberty-missing {a missing Liberty fails} -body {
    delay_check::library $cases/no_such.lib
} -returnCodes error -match glob -result {missing Liberty*}

# Comparison

test compare-bound {a figure just inside the bound passes and one just past fails, either way} -body {
    set delays {x_ps 100.0}
    lmap value {114.9 115.1 87.0 86.9} {
        lindex [delay_check::compare [list x_ps $value] $delays 1.15] 0 end
    }
} -result {pass fail pass fail}

test compare-factor-two {a figure at twice or half the Liberty delay fails} -body {
    list [lindex [delay_check::compare {x_ps 200} {x_ps 100} 1.15] 0 end] [lindex [delay_check::compare {x_ps 50} {x_ps 100} 1.15] 0 end]
} -result {fail fail}

test compare-swapped {a Liberty whose QH rise and fall tables are swapped fails both SDL figures} -body {
    set figures {and2_clkb_qh_ps 83.89 and2_a_qh_ps 193.75 kit_xor2_a_rise_ps 103.89 kit_xor2_a_fall_ps 73.89 kit_carry_rise_ps 149.31 kit_carry_fall_ps 167.64}
    lmap row [delay_check::compare $figures [small_liberty $cases/delay_sdl_swapped.lib] 1.15] {
        expr {[lindex $row 4] eq "fail" ? [lindex $row 0] : [continue]}
    }
} -result {and2_clkb_qh_ps and2_a_qh_ps}

test compare-unmatched {a figure without a Liberty delay, or a delay without a figure, fails} -body {
    list [catch {delay_check::compare {x_ps 1 y_ps 1} {x_ps 1} 1.15} first] $first \
        [catch {delay_check::compare {x_ps 1} {x_ps 1 y_ps 1} 1.15} second] $second
} -result {1 {no Liberty delay for the bench's figure y_ps} 1 {the bench printed no y_ps}}

test point-missing {a log without its slew or load fails} -body {
    delay_check::point {slew_ps 50}
} -returnCodes error -result {the bench printed no load_ff}

test figures-log {the bench log's figures and its point} -body {
    set figures [delay_check::figures $cases/delay_log.txt]
    list [dict size $figures] [delay_check::point $figures] [dict get $figures mcc4_clkb_c4h_ps]
} -result {28 {0.05 0.003} 140.28}

test figures-log-garbled {a missing log, a figure that is no number or one printed twice fails} -body {
    set folder [makeDirectory delay_logs]
    set garbled [makeFile "slew_ps = 50\nload_ff = x\n" garbled.txt $folder]
    set twice [makeFile "x_ps = 70\nx_ps = 60\n" twice.txt $folder]
    set twice_rising [makeFile "x_ps = 60\nx_ps = 70\n" twice_rising.txt $folder]
    set empty [makeFile "delay bench: nothing\n" empty.txt $folder]
    lmap path [list $cases/no_such_log.txt $garbled $twice $twice_rising $empty] {
        catch {delay_check::figures $path} message
        lindex [split $message :] 0
    }
} -match glob -result {{missing bench log} {garbled figure load_ff = x in *} {figure x_ps printed twice in *} {figure x_ps printed twice in *} {no figures in *}}

# The whole check on the committed Liberty and the kit's

test script-pass {the typical bench run passes against both Liberty files} -body {
    exec [info nameofexecutable] $root/bench/delay_check.tcl $cases/delay_log.txt \
        $root/lib/sdl_typ_1p20V_25C.lib $kit_liberty_dir/sg13g2_stdcell_typ_1p20V_25C.lib
} -match glob -result {*delay check: 0 of 26 figures outside a factor of 1.15}

test script-wrong-corner {the typical run against the slow Liberty exits 3} -body {
    set status [catch {exec [info nameofexecutable] $root/bench/delay_check.tcl $cases/delay_log.txt \
        $root/lib/sdl_slow_1p08V_125C.lib $kit_liberty_dir/sg13g2_stdcell_slow_1p08V_125C.lib} message options]
    list $status [lindex [dict get $options -errorcode] end]
} -result {1 3}

test script-doubled {one figure at twice its value exits 3} -body {
    set text [views::slurp $cases/delay_log.txt]
    set path [makeFile [regsub -line {^and2_clkb_qh_ps = .*$} $text {and2_clkb_qh_ps = 136.30}] doubled.txt [makeDirectory delay_doubled]]
    set status [catch {exec [info nameofexecutable] $root/bench/delay_check.tcl $path \
        $root/lib/sdl_typ_1p20V_25C.lib $kit_liberty_dir/sg13g2_stdcell_typ_1p20V_25C.lib} message options]
    list $status [lindex [dict get $options -errorcode] end] [regexp -line {^fail and2_clkb_qh_ps } $message]
} -result {1 3 1}

test script-missing-figure {a log without one figure exits 1} -body {
    set text [views::slurp $cases/delay_log.txt]
    set path [makeFile [regsub -line {^kit_carry_fall_ps = .*\n} $text {}] missing.txt [makeDirectory delay_missing]]
    set status [catch {exec [info nameofexecutable] $root/bench/delay_check.tcl $path \
        $root/lib/sdl_typ_1p20V_25C.lib $kit_liberty_dir/sg13g2_stdcell_typ_1p20V_25C.lib} message options]
    list $status [lindex [dict get $options -errorcode] end] [string match "*the bench printed no kit_carry_fall_ps*" $message]
} -result {1 1 1}

test script-usage {a call without both Liberty files exits 2} -body {
    set status [catch {exec [info nameofexecutable] $root/bench/delay_check.tcl $cases/delay_log.txt} message options]
    list $status [lindex [dict get $options -errorcode] end]
} -result {1 2}

cleanupTests
