# Orientation array under the kit's DRC
source [file join [file dirname [info script]] common.tcl]

# Keep the scratch to this process, so that two runs of the suite never share it
set scratch [makeDirectory orientations-[pid]]
set script $root/scripts/orientations.py

# Python with KLayout's module, failing clearly without it
proc python {} {
    global env
    if {![info exists env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set; it must name the Python with KLayout's module"
    }
    return $env(PYTHON_EXE)
}

# Run the script, returning its exit status and output
proc orient {args} {
    global script
    set exe [python]
    set status [catch {exec $exe $script {*}$args 2>@1} output]
    list $status $output
}

# Run the script with PDK_ROOT pointing at another kit folder
proc orient_kit {kit args} {
    global env
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) $kit
    try {
        return [orient {*}$args]
    } finally {
        set env(PDK_ROOT) $saved
    }
}

# Write a one-cell GDS with a prBoundary and one Activ box, sizes in um
proc cell_gds {path name width height activ} {
    set code {
import sys
import klayout.db as db
path, name = sys.argv[1:3]
width, height, x1, y1, x2, y2 = map(float, sys.argv[3:9])
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(name)
cell.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, width, height))
cell.shapes(layout.layer(1, 0)).insert(db.DBox(x1, y1, x2, y2))
layout.write(path)
}
    exec [python] -c $code $path $name $width $height {*}$activ
    return $path
}

# Build a kit folder with the real cell library and a stand-in run_drc.py
proc fake_kit {folder report name code {last ""}} {
    global env
    set kit $folder/ihp-sg13g2
    file delete -force $folder
    file mkdir $kit/libs.ref/sg13g2_stdcell/gds
    file link -symbolic $kit/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds \
        $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    set drc $kit/libs.tech/klayout/tech/drc
    foreach group {feol beol geometry} {
        file mkdir $drc/rule_decks/$group
        close [open $drc/rule_decks/$group/5_5_activ.drc w]
    }
    if {$report ne "none"} {
        set out [open $drc/run_drc.py w]
        puts $out "import shutil, sys"
        puts $out "folder = \[a.split('=', 1)\[1\] for a in sys.argv if a.startswith('--run_dir=')\]\[0\]"
        if {$report ne ""} {puts $out "shutil.copy('$report', folder + '/$name')"}
        if {$last ne ""} {puts $out $last}
        puts $out "sys.exit($code)"
        close $out
    }
    return $folder
}

set good $scratch/sdl_good_1.gds

test orient-python {PYTHON_EXE names a Python with KLayout's module} -body {
    cell_gds $good sdl_good_1 0.96 7.56 {0.3 1.0 0.66 2.0}
    file exists $good
} -result 1

# Inputs that must fail before any DRC
test orient-missing-gds {a missing cell GDS fails} -body {
    orient $scratch/missing $scratch/no_such_cell.gds
} -match glob -result {1 *missing cell GDS*no_such_cell.gds*}

test orient-garbled-gds {a text file in place of a GDS fails} -body {
    orient $scratch/garbled $cases/orient_garbled_gds.txt
} -match glob -result {1 *unreadable cell GDS*orient_garbled_gds.txt*}

test orient-taller {a cell 5 nm over the double height fails} -body {
    orient $scratch/taller [cell_gds $scratch/tall.gds sdl_tall_1 0.96 7.565 {0.3 1.0 0.66 2.0}]
} -match glob -result {1 *sdl_tall_1*7.565 um tall, not 7.56 um*}

test orient-shorter {a cell 5 nm under the double height fails} -body {
    orient $scratch/shorter [cell_gds $scratch/short.gds sdl_short_1 0.96 7.555 {0.3 1.0 0.66 2.0}]
} -match glob -result {1 *sdl_short_1*7.555 um tall, not 7.56 um*}

test orient-off-site {a width 5 nm past a whole number of sites fails} -body {
    orient $scratch/off [cell_gds $scratch/wide.gds sdl_wide_1 0.965 7.56 {0.3 1.0 0.66 2.0}]
} -match glob -result {1 *sdl_wide_1*0.965 um wide, not a whole number of 0.48 um sites*}

test orient-twice {the same cell given twice fails} -body {
    orient $scratch/twice $good $good
} -match glob -result {1 *sdl_good_1*given twice*}

test orient-no-cells {an output folder without cells fails} -body {
    orient $scratch/nocells
} -match glob -result {1 *give an output folder and at least one cell GDS*}

test orient-threads {zero threads are refused} -body {
    orient --threads 0 $scratch/threads $good
} -match glob -result {1 *--threads must be at least 1, not 0*}

test orient-no-kit {a kit folder without the kit fails} -body {
    orient_kit $scratch/nokit $scratch/nokit-run $good
} -match glob -result {1 *missing kit GDS*nokit*}

# Stand-in DRC runners that misbehave
test orient-no-runner {a kit without run_drc.py fails} -body {
    orient_kit [fake_kit $scratch/kit-none none x 0] $scratch/run-none $good
} -match glob -result {1 *missing kit DRC runner*}

test orient-no-report {a DRC run that writes no report fails} -body {
    orient_kit [fake_kit $scratch/kit-empty "" x 1] $scratch/run-empty $good
} -match glob -result {1 *extra pass left 0 reports, not one (exit 1)*}

test orient-unmerged {a two-deck pass without its merged report fails} -body {
    orient_kit [fake_kit $scratch/kit-main $cases/orient_clean.lyrdb a_main.lyrdb 0] $scratch/run-main $good
} -match glob -result {1 *extra pass wrote no merged report*}

test orient-exit-mismatch {a failing exit with a clean report fails} -body {
    orient_kit [fake_kit $scratch/kit-exit $cases/orient_clean.lyrdb a_full.lyrdb 1] $scratch/run-exit $good
} -match glob -result {1 *extra pass exited 1 with 0 markers*}

test orient-crash {a DRC run that ends in a traceback fails} -body {
    set kit [fake_kit $scratch/kit-crash $cases/orient_clean.lyrdb a_full.lyrdb 0 "raise RuntimeError('klayout stopped')"]
    orient_kit $kit $scratch/run-crash $good
} -match glob -result {1 *extra pass crashed*}

# Reports read on their own
test orient-report-clean {a report without markers passes} -body {
    orient --reports $cases/orient_clean.lyrdb
} -match glob -result {0 *2 rules, 0 markers*PASS*}

test orient-report-markers {markers fail with each rule, count and location} -body {
    set result [orient --reports $cases/orient_markers.lyrdb]
    list [lindex $result 0] \
        [regexp {Act\.a: 1 markers\s+orientations:\s+at \(2\.000,3\.000;2\.500,3\.100\)} [lindex $result 1]] \
        [regexp {Act\.b: 2 markers\s+orientations:\s+at \(0\.910,1\.000;1\.010,2\.000\)} [lindex $result 1]] \
        [string match {*FAIL: 3 DRC markers*} [lindex $result 1]]
} -result {1 1 1 1}

test orient-report-kinds {polygons with holes, labels, edges and paths are located, remarks skipped} -body {
    set result [orient --reports $cases/orient_kinds.lyrdb]
    list [lindex $result 0] \
        [regexp {Act\.a: 2 markers\s+orientations:\s+at \(0\.000,0\.000;10\.000,10\.000\)\s+orientations:\s+at \(1\.500,2\.000;1\.500,2\.000\)} [lindex $result 1]] \
        [regexp {Act\.b: 2 markers\s+orientations:\s+at \(4\.000,4\.000;4\.000,5\.000\)\s+orientations:\s+at \(6\.000,6\.000;7\.000,6\.000\)} [lindex $result 1]]
} -result {1 1 1}

test orient-report-remark {a marker with a remark and no location fails} -body {
    orient --reports $cases/orient_remark_only.lyrdb
} -match glob -result {1 *Act.b marker without a location*}

test orient-report-value {a marker value that cannot be parsed fails} -body {
    orient --reports $cases/orient_garbled_value.lyrdb
} -match glob -result {1 *unparsed marker value*garbled*}

test orient-report-undeclared {a marker of a rule the report does not declare fails} -body {
    orient --reports $cases/orient_undeclared.lyrdb
} -match glob -result {1 *undeclared rule 'Cnt.a'*}

test orient-report-truncated {a cut-off report fails} -body {
    orient --reports $cases/orient_truncated.lyrdb
} -match glob -result {1 *unreadable report*}

test orient-report-no-rules {a report that declares no rules fails} -body {
    orient --reports $cases/orient_no_rules.lyrdb
} -match glob -result {1 *declares no rules*}

test orient-report-missing {a missing report fails} -body {
    orient --reports $scratch/no_such.lyrdb
} -match glob -result {1 *unreadable report*}

# Planted cell whose Activ lies 0.05 um from its left edge, so FN beside N and S beside FS break Act.b
test orient-planted {the planted cell fails Act.b at exactly its two facing pairs} -setup {
    puts "orientations: kit DRC on the planted cell, about a minute"
} -body {
    set bad [cell_gds $scratch/sdl_bad_1.gds sdl_bad_1 0.96 7.56 {0.05 1.0 0.5 2.0}]
    lassign [orient --threads 2 $scratch/planted $bad] status output
    list $status \
        [regexp {front Act\.b: 2 markers} $output] \
        [regexp {at \([-0-9.,;]+\) sdl_bad_1 FN, sdl_bad_1 N\n} $output] \
        [regexp {at \([-0-9.,;]+\) sdl_bad_1 S, sdl_bad_1 FS\n} $output]
} -result {1 1 1 1}

cleanupTests
