# Precharge bench: netlist and configuration readers, vectors, measurements and the second method
source [file join [file dirname [info script]] common.tcl]
source $root/bench/precharge.tcl

# Write a waveform whose pair meets from the rails with a 40 ps time constant after CLKB
# rises at the bench's first precharge edge, and then drifts down by 2 mV a ns
proc synthetic {path first_high} {
    set start [expr {($precharge::precharge_edge + $precharge::edge / 2) * 1e-9}]
    set out [open $path w]
    puts $out " time v(clkb) v(xdut.a) v(xdut.b)"
    for {set i 0} {$i <= 650} {incr i} {
        set t [expr {$i * 10e-12}]
        set ramp [expr {($t - $precharge::precharge_edge * 1e-9) / ($precharge::edge * 1e-9)}]
        set clock [expr {1.2 * min(max($ramp, 0.0), 1.0)}]
        if {$t < $start} {
            lassign {1.2 0.0} high low
        } else {
            set split [expr {1.2 * exp(-($t - $start) / 40e-12)}]
            set mean [expr {0.42 - 0.002 * ($t - $start) / 1e-9}]
            set high [expr {$mean + $split / 2}]
            set low [expr {$mean - $split / 2}]
        }
        if {$first_high} {
            puts $out "$t $clock $high $low"
        } else {
            puts $out "$t $clock $low $high"
        }
    }
    close $out
    return $path
}

# Netlist

test subckt-read {ports and device lines of one subcircuit, continuations joined} -body {
    set subckt [precharge::subckt $cases/precharge_two_pairs.spice two_bit]
    list [dict get $subckt ports] [llength [dict get $subckt devices]] [lindex [dict get $subckt devices] 3]
} -result {{A B CLKB Q VDD VSS} 5 {X3 n2l CLKB n2h VSS sg13_lv_nmos w=0.3u l=0.13u}}

test subckt-missing {a missing netlist, a missing subcircuit or one without .ends fails} -body {
    list [catch {precharge::subckt $cases/no_such.spice two_bit} one] [string match {missing extracted netlist*} $one] \
        [catch {precharge::subckt $cases/precharge_two_pairs.spice sdl_and2_1} two] [string match {*no subcircuit sdl_and2_1} $two] \
        [catch {precharge::subckt $cases/precharge_no_ends.spice cut} three] [string match {*has no .ends} $three]
} -result {1 1 1 1 1 1}

test pairs-found {each device gated by the clock between two inner nets is a pair, ports aside} -body {
    precharge::pairs [precharge::subckt $cases/precharge_two_pairs.spice two_bit] CLKB
} -result {{n1h n1l} {n2h n2l}}

test pairs-none {a cell without an equalised pair fails} -body {
    precharge::pairs [precharge::subckt $cases/precharge_no_pair.spice no_pair] CLKB
} -returnCodes error -match glob -result {no equalised pair*}

test pairs-twice {two equalisers on one pair fail} -body {
    precharge::pairs [precharge::subckt $cases/precharge_twice.spice twice] CLKB
} -returnCodes error -match glob -result {two equalisers join n1h and n1l}

test pairs-project {the schematics give the pairs of each SDL cell, and none in the completion generator} -body {
    set found [lmap cell {sdl_and2_1 sdl_xor2_1 sdl_mcc4_1} {
        precharge::pairs [precharge::subckt $root/cells/$cell/$cell.cdl $cell] CLKB
    }]
    lappend found [catch {precharge::pairs [precharge::subckt $root/cells/sdl_cmpg_1/sdl_cmpg_1.cdl sdl_cmpg_1] CLK}]
} -result {{{nqh nql}} {{nqh nql}} {{n1h n1l} {n2h n2l} {n3h n3l} {n4h n4l}} 1}

test node-caps {wiring of each node to every other net, the pair's own capacitor aside} -body {
    lmap farads [precharge::node_caps $cases/precharge_two_pairs.spice two_bit {n1h n1l}] {format %.3g $farads}
} -result {1.75e-15 1.3e-15}

# Legal vectors

test legal-read {the legal expression of the named cell entry} -body {
    precharge::legal $cases/precharge_cells.toml cell_a
} -result {CLKB | (AH ^ AL)}

test legal-missing {a cell without legal, one listed twice or not at all fails} -body {
    list [catch {precharge::legal $cases/precharge_cells.toml cell_b} one] [string match {*has no legal expression} $one] \
        [catch {precharge::legal $cases/precharge_cells.toml cell_c} two] [string match {*2 cell entries named cell_c*} $two] \
        [catch {precharge::legal $cases/precharge_cells.toml cell_d} three] [string match {*0 cell entries named cell_d*} $three]
} -result {1 1 1 1 1 1}

test holds-values {the expression is judged with the state's levels} -body {
    list [precharge::holds {CLKB | (AH ^ AL)} {CLKB 0 AH 1 AL 0}] [precharge::holds {CLKB | (AH ^ AL)} {CLKB 0 AH 1 AL 1}] \
        [precharge::holds {!(P0H & G0H)} {P0H 1 G0H 1}] [precharge::holds {!(P0H & G0H)} {P0H 0 G0H 1}]
} -result {1 0 0 1}

test holds-garbled {an unknown name or a foreign character fails} -body {
    list [catch {precharge::holds {AH & XH} {AH 1}} one] [string match {*names XH*} $one] \
        [catch {precharge::holds {AH + AL} {AH 1 AL 0}} two] [string match {*holds '+'*} $two] \
        [catch {precharge::holds {AH & (AL} {AH 1 AL 0}} three] [string match {garbled legal expression*} $three]
} -result {1 1 1 1 1 1}

test vectors-two-pairs {a two-pair cell has four vectors, pair A the most significant} -body {
    precharge::vectors {{AH AL} {BH BL}} CLKB [precharge::legal $root/signoff/sdl.toml sdl_and2_1]
} -result {{AH 0 AL 1 BH 0 BL 1} {AH 0 AL 1 BH 1 BL 0} {AH 1 AL 0 BH 0 BL 1} {AH 1 AL 0 BH 1 BL 0}}

test vectors-carry {the carry cell has the 162 vectors of its logic list, and 81 with the carry-in low} -body {
    set spec [char::read_arcs $root/cells/sdl_mcc4_1/sdl_mcc4_1.arcs]
    set vectors [precharge::vectors [dict get $spec pairs] CLKB [precharge::legal $root/signoff/sdl_mcc4_1.toml sdl_mcc4_1]]

    # the logic list writes each evaluation as PIN=LEVEL words
    set listed {}
    foreach {line words} [regexp -all -inline -line {^\s*"(C0H=[^"]*)",?$} [views::slurp $root/signoff/sdl_mcc4_1.toml]] {
        set state {}
        foreach word $words {lappend state {*}[split $word =]}
        lappend listed [lsort -stride 2 $state]
    }
    set ours [lmap vector $vectors {lsort -stride 2 $vector}]
    list [llength $vectors] [llength [lsort -unique $listed]] [expr {[lsort $ours] eq [lsort -unique $listed]}] \
        [llength [precharge::subset $vectors {C0L 1}]]
} -result {162 162 1 81}

test subset-garbled {a subset naming no pin of the vectors, or holding none of them, fails} -body {
    set vectors {{AH 1 AL 0} {AH 0 AL 1}}
    list [catch {precharge::subset $vectors {XH 1}} one] [string match {*names XH*} $one] \
        [catch {precharge::subset $vectors {AH 1 AL 1}} two] [string match {no vector holds*} $two]
} -result {1 1 1 1}

test pwl-pulses {each cycle with a pulse leaves the idle level and comes back with 50 ps edges} -body {
    set precharge::cycle 6.5
    precharge::pwl {1 0 1} 0.1 1.3 0 1.2
} -result {PWL(0 0.0 0.1000n 0.0 0.1500n 1.2 1.3000n 1.2 1.3500n 0.0 13.1000n 0.0 13.1500n 1.2 14.3000n 1.2 14.3500n 0.0)}

# Waveforms

test waves-read {a wrdata file is read into lower-case columns} -body {
    set waves [precharge::read_waves [synthetic [makeFile {} waves_read.txt] 1]]
    list [dict keys $waves] [llength [dict get $waves time]]
} -result {{time v(clkb) v(xdut.a) v(xdut.b)} 651}

test waves-garbled {a NaN, a short line or a foreign scale fails} -body {
    list [catch {precharge::read_waves $cases/precharge_waves_nan.txt} one] [string match {garbled value 'nan'*} $one] \
        [catch {precharge::read_waves $cases/precharge_waves_short.txt} two] [string match {garbled waveform line*} $two] \
        [catch {precharge::read_waves $cases/precharge_waves_header.txt} three] [string match {garbled waveform header*} $three] \
        [catch {precharge::read_waves $cases/no_such_waves.txt} four] [string match {missing waveform file*} $four]
} -result {1 1 1 1 1 1 1 1}

test measure-hand {levels at each mark and the time to 10 mV against the formula of the waveform} -body {
    # the mean is 0.42 V less 2 mV a ns, so 0.419, 0.418, 0.416 and 0.410 V at the marks
    set waves [precharge::read_waves [synthetic [makeFile {} waves_hand.txt] 1]]
    set result [dict get [lindex [precharge::measure $waves CLKB {{a b}} 1 1.2] 0] {a b}]

    # the split falls to 10 mV after 40 ps times ln(1.2 / 0.01), 191.5 ps
    set settle [expr {[dict get $result settle] * 1e12}]
    set levels [lmap level [dict get $result levels] {format %.4f $level}]
    list [dict get $result high] [expr {abs($settle - 40 * log(120)) < 1}] $levels
} -result {a 1 {0.3492 0.3492 0.3483 0.3483 0.3467 0.3467 0.3417 0.3417}}

test measure-swapped {with the other node high the same levels come out, and the high node is named} -body {
    set waves [precharge::read_waves [synthetic [makeFile {} waves_swapped.txt] 0]]
    set result [dict get [lindex [precharge::measure $waves CLKB {{a b}} 1 1.2] 0] {a b}]
    list [dict get $result high] [expr {abs([dict get $result settle] * 1e12 - 40 * log(120)) < 1}] \
        [lmap level [dict get $result levels] {format %.4f $level}]
} -result {b 1 {0.3492 0.3492 0.3483 0.3483 0.3467 0.3467 0.3417 0.3417}}

test settle-band {a pair 10.1 mV apart at the end fails, and one just inside the band settles at once} -body {
    set times {0 1 2 3}
    list [catch {precharge::settle $times {0.5 0.1 0.02 0.0101} 0.01 0 3} message] [string match {the pair is still 10.1 mV apart*} $message] \
        [precharge::settle $times {0.0099 -0.0099 0.0 0.0} 0.01 0 3]
} -result {1 1 0.0}

test settle-interpolated {the crossing is interpolated between the samples on either side of the band} -body {
    list [format %.3f [precharge::settle {0 1 2 3} {0.5 0.03 -0.005 0.0} 0.01 0 3]] \
        [format %.3f [precharge::settle {0 1 2 3} {-0.5 -0.02 0.0 0.0} 0.01 0 3]]
} -result {1.800 1.500}

test settle-garbled {a zero band or a window with one sample fails} -body {
    list [catch {precharge::settle {0 1} {1 0} 0 0 1}] [catch {precharge::settle {0 1 2} {1 0 0} 0.01 1.5 1.9}]
} -result {1 1}

test window-outside {a window past the waveform's end fails} -body {
    precharge::window {0 1 2} 1 3
} -returnCodes error -match glob -result {window from 1 to 3 lies outside*}

# Figures

test figures-furthest {the cell's figure is the node level furthest from half VDD, below or above} -body {
    set low [dict create {a b} [dict create high a settle 1e-10 start 0 levels {0.45 0.45 0.45 0.45 0.30 0.31 0.30 0.30}]]
    set high [dict create {a b} [dict create high b settle 2e-10 start 0 levels {0.45 0.45 0.45 0.45 0.68 0.69 0.68 0.68}]]
    list [format %.2f [dict get [precharge::figures cell [list $low $high]] cell]] [format %.2f [dict get [precharge::figures cell [list $high $low]] cell]] \
        [dict get [precharge::figures cell [list $low $high]] cell_slowest_settle_ps] \
        [dict get [precharge::figures cell [list $low $high]] cell_v1_a_b_2ns]
} -result {0.30 0.30 200.0 0.685}

test figures-both-nodes {one node off the mean sets the figure, in either node} -body {
    set one [dict create {a b} [dict create high a settle 1e-10 start 0 levels {0.4 0.4 0.4 0.4 0.35 0.4 0.4 0.4}]]
    set two [dict create {a b} [dict create high a settle 1e-10 start 0 levels {0.4 0.4 0.4 0.4 0.4 0.65 0.4 0.4}]]
    list [dict get [precharge::figures cell [list $one]] cell] [dict get [precharge::figures cell [list $two]] cell]
} -result {0.35 0.65}

test figures-garbled {a garbled level fails} -body {
    set bad [dict create {a b} [dict create high a settle 1e-10 start 0 levels {0.4 0.4 0.4 0.4 nan 0.4 0.4 0.4}]]
    precharge::figures cell [list $bad]
} -returnCodes error -match glob -result {*garbled level*}

# Second method

test known-third {the added capacitor makes charge sharing give a third, by hand: 1 fF high, 1.2 fF low, 0.8 fF added} -body {
    lassign [precharge::known 1e-15 1.2e-15] added predicted
    list [format %.3g $added] [format %.4f $predicted] [format %.4f [expr {1e-15 / (1e-15 + 1.2e-15 + 0.8e-15)}]]
} -result {8e-16 0.3333 0.3333}

test known-unequal {a low node three times the high one leaves no room for a third} -body {
    precharge::known 1e-15 3e-15
} -returnCodes error -match glob -result {*too unequal for a third}

test shared-orders {the capacitor on the high node raises the level, on the low node lowers it} -body {
    list [format %.4f [precharge::shared 1e-15 1e-15 0 1e-15]] [format %.4f [precharge::shared 1e-15 1e-15 1e-15 0]]
} -result {0.6667 0.3333}

test within-bound {0.079 from the prediction passes and 0.081 fails, above and below} -body {
    list [precharge::within 0.412 0.333 0.08] [precharge::within 0.254 0.333 0.08] \
        [precharge::within 0.414 0.333 0.08] [precharge::within 0.252 0.333 0.08]
} -result {1 1 0 0}

test within-swapped {the capacitor on the high node, about 0.49 of VDD, fails the bound} -body {
    precharge::within 0.494 [lindex [precharge::known 1.62e-15 1.67e-15] 1] $precharge::known_bound
} -result 0

test within-garbled {a garbled level fails} -body {
    precharge::within x 0.333 0.08
} -returnCodes error -match glob -result {garbled level*}

test agree-bound {ngspice's settling time 0.9 ps off passes and 1.1 ps off fails, either way} -body {
    list [precharge::agree 180e-12 180.9e-12 1e-12] [precharge::agree 180.9e-12 180e-12 1e-12] \
        [precharge::agree 180e-12 181.1e-12 1e-12] [precharge::agree 181.1e-12 180e-12 1e-12] \
        [catch {precharge::agree 180e-12 {} 1e-12}]
} -result {1 1 0 0 1}

# Runs

test log-aborted {a transient that ngspice stopped fails} -body {
    precharge::check_log "doAnalyses: TRAN:  Timestep too small; time = 1.4e-07\ntran simulation(s) aborted\n" here
} -returnCodes error -match glob -result {ngspice stopped the transient: doAnalyses*}

test script-outside-signoff {the bench exits 1 outside signoff} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
    set status [catch {exec [info nameofexecutable] $root/bench/precharge.tcl} message options]
    array set ::env $saved
    list $status [lindex [dict get $options -errorcode] end] [string match {*SIGNOFF_CORNER is not set*} $message]
} -result {1 1 1}

cleanupTests
