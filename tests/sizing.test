# Schematic devices against the sizing script
source [file join [file dirname [info script]] common.tcl]

test cells-sized {every device of every schematic has its size, and every size a device} -body {
    set problems {}
    foreach cell $cells {
        puts "checking $cell"
        lappend problems {*}[views::check_sizing $cell $root/cells/$cell/$cell.cdl $sdl::sizing]
    }
    set problems
} -result {}

test units {sizes in u, n and plain metres read as um} -body {
    list [views::um 0.64u] [format %.3f [views::um 740.00n]] [format %.3f [views::um 1.2e-6]]
} -result {0.64 0.740 1.200}

test unit-unknown {an unknown unit fails} -body {
    views::um 0.64x
} -returnCodes error -match glob -result {unknown unit*}

test unit-garbled {a size that is no number fails} -body {
    views::um wide
} -returnCodes error -match glob -result {garbled size*}

set good [dict create inv_case {P1 {w 1.12 nf 1} N1 {w 0.74 nf 2}}]

test case-good {the reference case agrees with its sizes} -body {
    views::check_sizing inv_case $cases/sizing_good.cdl $good
} -result {}

test case-extra-device {a device with no size is reported} -body {
    views::check_sizing inv_case $cases/sizing_extra_device.cdl $good
} -result {{inv_case/N2 is in the schematic but has no size}}

test case-extra-size {a size with no device is reported} -body {
    set sizes $good
    dict set sizes inv_case P9 {w 0.30 nf 1}
    views::check_sizing inv_case $cases/sizing_good.cdl $sizes
} -result {{inv_case/P9 has a size but no device in the schematic}}

test case-width-past {a width 0.01 um off is reported} -body {
    set sizes $good
    dict set sizes inv_case P1 {w 1.13 nf 1}
    views::check_sizing inv_case $cases/sizing_good.cdl $sizes
} -result {{inv_case/P1 is 1.12 um wide in the schematic, 1.13 um in the sizing script}}

test case-fingers {a finger count that differs is reported} -body {
    set sizes $good
    dict set sizes inv_case N1 {w 0.74 nf 1}
    views::check_sizing inv_case $cases/sizing_good.cdl $sizes
} -result {{inv_case/N1 has 2 fingers in the schematic, 1 in the sizing script}}

test case-no-cell {a cell missing from the sizing script is reported} -body {
    views::check_sizing other_case $cases/sizing_good.cdl $good
} -result {{other_case has no entry in the sizing script}}

test case-missing {a missing schematic fails} -body {
    views::check_sizing inv_case $cases/no_such.cdl $good
} -returnCodes error -match glob -result {missing file*}

test case-garbled {a garbled device line fails} -body {
    views::check_sizing inv_case $cases/sizing_garbled.cdl $good
} -returnCodes error -match glob -result {*garbled parameter*}

test case-no-width {a device without a width fails} -body {
    views::cdl_devices $cases/sizing_no_width.cdl inv_case
} -returnCodes error -match glob -result {*has no width}

test case-no-ends {a subcircuit that never ends fails} -body {
    views::cdl_devices $cases/sizing_no_ends.cdl inv_case
} -returnCodes error -match glob -result {*has no .ENDS}

test case-no-subckt {a schematic without the cell fails} -body {
    views::cdl_devices $cases/sizing_good.cdl other_case
} -returnCodes error -match glob -result {*no subcircuit other_case}

test pair-equal {two devices of one diffusion share their finger width} -body {
    sdl::pair sdl_and2_1 N6 N7
} -result 0.64

test pair-unequal {unequal finger widths are refused, in both orders} -body {
    list [catch {sdl::pair sdl_and2_1 N6 N3}] [catch {sdl::pair sdl_and2_1 N3 N6}]
} -result {1 1}

cleanupTests
