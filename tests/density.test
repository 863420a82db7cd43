# Transistor width and cell area from the layout
source [file join [file dirname [info script]] common.tcl]

set kit_gds $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# Keep test layouts in a folder of this run, because other test runs share the scratch folder
set scratch [makeDirectory density-[pid]]

# Run the density script and read its table: dict cell -> {nmos pmos total area}
proc density {args} {
    global env root
    set output [exec $env(PYTHON_EXE) $root/scripts/density.py {*}$args 2>@1]
    set rows [dict create]
    foreach {line cell nmos pmos total area} [regexp -all -inline -line \
            {^\| (\S+) \| \d+ \| (\S+) \| (\S+) \| (\S+) \| (\S+) \|.*$} $output] {
        dict set rows $cell [dict create nmos $nmos pmos $pmos total $total area $area]
    }
    if {[dict size $rows] == 0} {
        error "no table rows in: $output"
    }
    return $rows
}

# Write a small GDS with one cell, each shape as {layer datatype left bottom right top} in um
proc test_gds {name shapes} {
    global env scratch
    set path [file join $scratch $name.gds]
    set script [list "import klayout.db as db" "layout = db.Layout()" "layout.dbu = 0.001" \
        "cell = layout.create_cell('$name')"]
    foreach shape $shapes {
        lassign $shape layer datatype left bottom right top
        lappend script "cell.shapes(layout.layer($layer, $datatype)).insert(db.DBox($left, $bottom, $right, $top))"
    }
    lappend script "layout.write('$path')"
    exec $env(PYTHON_EXE) -c [join $script \n]
    return $path
}

test and2-sizing {sdl_and2_1 is as wide as its sizing entries, within 1%} -body {
    puts "measuring sdl_and2_1"
    set sized 0.0
    dict for {device entry} [dict get $sdl::sizing sdl_and2_1] {
        set sized [expr {$sized + [dict get $entry w]}]
    }
    # draw the cell first, because the tests run ahead of the build
    exec make -C $root --no-print-directory build/gds/sdl_and2_1.gds >@stdout 2>@stderr
    set drawn [dict get [density $root/build/gds/sdl_and2_1.gds sdl_and2_1] sdl_and2_1 total]
    puts [format "sdl_and2_1: %s um drawn, %.3f um sized" $drawn $sized]
    expr {abs($drawn - $sized) <= 0.01 * $sized}
} -result 1

test kit-inverter {the kit's sg13g2_inv_1 has 0.74 um NMOS and 1.12 um PMOS, as in its CDL} -body {
    puts "measuring sg13g2_inv_1"
    set row [dict get [density $kit_gds sg13g2_inv_1] sg13g2_inv_1]
    list [dict get $row nmos] [dict get $row pmos] [dict get $row total] [dict get $row area]
} -result {0.740 1.120 1.860 5.443}

test long-channel {a horizontal gate 0.5 um long is as wide as the active it crosses} -body {
    set path [test_gds long_gate {
        {1 0 0 0 1.0 2.0}
        {5 0 -0.2 0.8 1.2 1.3}
        {189 4 -0.5 -0.5 1.5 2.5}
    }]
    set row [dict get [density $path long_gate] long_gate]
    list [dict get $row nmos] [dict get $row pmos] [dict get $row area]
} -result {1.000 0.000 6.000}

test well-split {a gate inside NWell counts as PMOS, one outside as NMOS} -body {
    set path [test_gds two_gates {
        {1 0 0 0 1.0 0.5}
        {1 0 0 2.0 1.0 3.2}
        {5 0 0.4 -0.2 0.53 3.4}
        {31 0 -0.5 1.5 1.5 4.0}
        {189 4 -0.5 -0.5 1.5 4.0}
    }]
    set row [dict get [density $path two_gates] two_gates]
    list [dict get $row nmos] [dict get $row pmos]
} -result {0.500 1.200}

test well-straddled {a gate across the NWell edge fails} -body {
    set path [test_gds straddled {
        {1 0 0 0 1.0 2.0}
        {5 0 0.4 -0.2 0.53 2.2}
        {31 0 -0.5 1.0 1.5 3.0}
        {189 4 -0.5 -0.5 1.5 3.0}
    }]
    density $path straddled
} -returnCodes error -match glob -result {*straddles the NWell edge*}

test no-boundary {a cell without prBoundary fails} -body {
    set path [test_gds unbounded {
        {1 0 0 0 1.0 2.0}
        {5 0 0.4 -0.2 0.53 2.2}
    }]
    density $path unbounded
} -returnCodes error -match glob -result {*has no prBoundary*}

test missing-gds {a missing GDS fails} -body {
    density $root/build/gds/no_such_cell.gds no_such_cell
} -returnCodes error -match glob -result {*cannot read*}

test garbled-gds {a file that is no GDS fails} -body {
    density [makeFile "not a stream file" garbled.gds $scratch] garbled
} -returnCodes error -match glob -result {*cannot read*}

test missing-cell {a cell missing from the GDS fails} -body {
    density $kit_gds sg13g2_none_1
} -returnCodes error -match glob -result {*no cell sg13g2_none_1*}

test cell-first {a cell named before any GDS fails} -body {
    density sg13g2_inv_1 $kit_gds
} -returnCodes error -match glob -result {*comes before any GDS file*}

cleanupTests
