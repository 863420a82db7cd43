# Equaliser sweep: device edit, netlist checks and measurements
source [file join [file dirname [info script]] common.tcl]
source $root/bench/n3_sweep.tcl

# Build a small sdl_and2_1 netlist around the given device lines
proc netlist {devices {ports {AH AL BH BL CLKB QH QL VDD VSS}}} {
    set lines [list "* test netlist" ".subckt sdl_and2_1 $ports"]
    lappend lines "X0 QL nql VSS VSS sg13_lv_nmos ad=0.12p pd=1.02u w=0.64u l=0.13u pre_layout=0"
    lappend lines {*}$devices
    lappend lines "X9 nql AH BH VSS sg13_lv_nmos w=0.64u l=0.13u" "Cw48 nqh nql 1.2e-15" ".ends sdl_and2_1"
    return [join $lines \n]\n
}
set equaliser "X12 nqh CLKB nql VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0"
set reversed "X3 nql clkb nqh VSS sg13_lv_nmos w=0.3u l=0.13u"
set other_gate "X5 nqh CLKB QH VSS sg13_lv_nmos w=0.3u l=0.13u"

# Device edit

test edit-one {the equaliser takes the new w and l, and nothing else changes} -body {
    set text [n3::edit [netlist [list $equaliser $other_gate]] 0.60 0.26]
    list [regexp -all -line {^X12 nqh CLKB nql VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.60u l=0.26u pre_layout=0$} $text] \
        [regexp -all {w=0.3u l=0.13u} $text] [regexp -all {l=0.13u} $text]
} -result {1 1 3}

test edit-reversed {an equaliser written nql to nqh, with the gate in lower case, is found} -body {
    regexp -inline -line {^X3 .*$} [n3::edit [netlist [list $reversed]] 0.15 0.13]
} -result {{X3 nql clkb nqh VSS sg13_lv_nmos w=0.15u l=0.13u}}

test edit-continued {an equaliser continued on a second line is found} -body {
    set text [netlist [list "X12 nqh CLKB nql VSS sg13_lv_nmos\n+ w=0.3u l=0.13u"]]
    regexp -inline -line {^X12 .*$} [n3::edit $text 0.60 0.13]
} -result {{X12 nqh CLKB nql VSS sg13_lv_nmos  w=0.60u l=0.13u}}

test edit-none {a netlist without an equaliser fails} -body {
    n3::edit [netlist [list $other_gate]] 0.30 0.13
} -returnCodes error -match glob -result {found 0 equalisers*}

test edit-two {a netlist with two equalisers fails} -body {
    n3::edit [netlist [list $equaliser $reversed]] 0.30 0.13
} -returnCodes error -match glob -result {found 2 equalisers*}

test edit-no-width {an equaliser line without w= fails} -body {
    n3::edit [netlist [list "X12 nqh CLKB nql VSS sg13_lv_nmos l=0.13u"]] 0.30 0.13
} -returnCodes error -match glob -result {equaliser line has no single w=*}

test edit-size {a size of zero, with a unit or no number fails} -body {
    set text [netlist [list $equaliser]]
    list [catch {n3::edit $text 0 0.13}] [catch {n3::edit $text 0.30u 0.13}] \
        [catch {n3::edit $text 0.30 long}] [catch {n3::edit $text 0.15 0.13}]
} -result {1 1 1 0}

# Netlist

test netlist-missing {a missing netlist fails before any run} -body {
    n3::sweep $cases/no_such_sdl_and2_1.spice [makeDirectory n3_missing]
} -returnCodes error -match glob -result {missing extracted netlist*}

test netlist-other-cell {a netlist without sdl_and2_1 fails} -body {
    n3::check_ports "* other\n.subckt inv_test A Y VDD VSS\n.ends\n"
} -returnCodes error -match glob -result {no subcircuit sdl_and2_1*}

test netlist-ports {ports in another order fail} -body {
    n3::check_ports [netlist [list $equaliser] {AL AH BH BL CLKB QH QL VDD VSS}]
} -returnCodes error -match glob -result {sdl_and2_1 has ports*}

test netlist-sweep-two {the sweep stops on a netlist with two equalisers before any run} -body {
    set path [makeFile [netlist [list $equaliser $reversed]] two_equalisers.spice]
    n3::sweep $path [makeDirectory n3_two]
} -returnCodes error -match glob -result {found 2 equalisers*}

test deck-corner {the deck carries typical models, 25 C, 1.2 V and the edited equaliser} -body {
    set text [n3::deck [netlist [list $equaliser]] 0.60 0.13]
    list [string match {* written by bench/n3_sweep.tcl} [lindex [split $text \n] 0]] \
        [regexp -line {^\.lib \S+/cornerMOSlv\.lib mos_tt$} $text] [regexp -line {^\.temp 25$} $text] \
        [regexp -line {^vdd VDD 0 1\.2$} $text] [regexp -all {w=0.60u l=0.13u} $text] \
        [regexp -all -line {^x\w+ .* sdl_and2_1$} $text]
} -result {1 1 1 1 1 7}

# Overlap current

set log "into_ah_a_low_b_empty = 6.1E-05\ninto_al_a_low_b_empty = -6.2E-05\ninto_bh_a_low_b_empty = 1E-12\ninto_bl_a_low_b_empty = 2E-12\n"

test overlap-sum {the currents into the low sources are summed} -body {
    format %.4e [n3::overlap [n3::figures $log] a_low_b_empty]
} -result 6.1000e-05

test overlap-missing {a case whose figures were not printed fails} -body {
    n3::overlap [n3::figures $log] a_high_b_low
} -returnCodes error -match glob -result {missing figure into_ah_a_high_b_low}

test overlap-garbled {a figure that is no number fails} -body {
    n3::figures "into_ah_a_low_b_empty = 6.1E-05A\n"
} -returnCodes error -match glob -result {garbled figure*}

# Equalising time

test settle-last {the time counts to the last sample outside the band, whichever excursion is larger} -body {
    set times {0 1 2 3 4 5}
    lmap values {{0.5 0.005 0.02 0.005 0 0} {0.02 0.005 0.5 0.005 0 0}} {
        format %.4f [n3::settle $times $values 0.01 0]
    }
} -result {2.6667 2.9899}

test settle-sign {a negative difference counts by its magnitude} -body {
    format %.4f [n3::settle {0 1 2 3} {-1.2 -0.02 -0.005 0} 0.01 0]
} -result 1.6667

test settle-start {samples before the start are not counted} -body {
    list [n3::settle {0 1 2 3} {1 1 0.005 0} 0.01 1.5] [format %.4f [n3::settle {0 1 2 3 4} {1 1 0.02 0.005 0} 0.01 1.5]]
} -result {0.0 1.1667}

test settle-past {a difference just past the band at the last sample fails, just inside passes} -body {
    list [catch {n3::settle {0 1 2} {0.5 0.005 0.0101} 0.01 0} message] $message \
        [format %.4f [n3::settle {0 1 2} {0.5 0.005 0.0099} 0.01 0]]
} -result {1 {the waveform is still outside 0.01 at the end} 0.9899}

test settle-garbled {a garbled sample, a band of zero or no samples after the start fail} -body {
    list [catch {n3::settle {0 1 2} {0.5 x 0} 0.01 0}] [catch {n3::settle {0 1 2} {0.5 0 0} 0 0}] \
        [catch {n3::settle {0 1 2} {0.5 0 0} 0.01 3}] [catch {n3::settle {0 1 2} {0.5 0} 0.01 0}]
} -result {1 1 1 1}

test equalising-missing {a waveform file without the case's nodes fails} -body {
    n3::equalising [dict create time {0 1} v(ck_nqh_high) {0 1}] nqh_high
} -returnCodes error -match glob -result {no waveform v(xnqh_high.nqh)}

cleanupTests
