# Pin access, Metal2 budget and straps of the abstracts
source [file join [file dirname [info script]] common.tcl]
source $root/scripts/access.tcl

# Read one macro of a test case
proc case {file name} {
    global cases
    access::read $cases/$file.lef $name
}

# Run the command line and return its exit code
proc command {args} {
    global root
    set status [catch {exec [info nameofexecutable] $root/scripts/access.tcl {*}$args 2>@1} output]
    puts [regsub {\n?child process exited abnormally$} $output ""]
    if {!$status} {return 0}
    if {[lindex $::errorCode 0] eq "CHILDSTATUS"} {return [lindex $::errorCode 2]}
    error $output
}

# Pin access
test points-two {a pin with exactly two track crossings passes} -body {
    set macro [case access_two_points access_two_points]
    list [access::points $macro A] [access::failures $macro]
} -result {{{0.240 1.680} {0.240 2.100}} {}}

test points-one {the same pin 5 nm short of its upper crossing fails} -body {
    set macro [case access_one_point access_one_point]
    list [access::points $macro A] [access::failures $macro]
} -result {{{0.240 1.680}} {{access_one_point/A has access points 1, needs 2}}}

test points-rails-skipped {only signal pins are checked} -body {
    dict keys [access::pin_points [case access_two_points access_two_points]]
} -result A

test rail-near {a Via1 pad 0.175 um from a VSS shape is refused} -body {
    access::points [case access_rail_near access_rail_near] A
} -result {{0.240 1.680}}

test rail-far {a Via1 pad 0.18 um from a VSS shape counts} -body {
    access::points [case access_rail_far access_rail_far] A
} -result {{0.240 1.260} {0.240 1.680}}

test pad-metal2-near {a Metal2 shape 0.205 um from the Metal2 pad refuses the crossing} -body {
    access::crossings [case access_pad_metal2 access_pad_near] A
} -result {{0.240 1.680 {}} {0.240 2.100 Metal2}}

test pad-metal2-far {a Metal2 shape 0.21 um from the Metal2 pad leaves the crossing} -body {
    access::points [case access_pad_metal2 access_pad_far] A
} -result {{0.240 1.680} {0.240 2.100}}

test chain-joined {OBS joined to the pin through other OBS is the pin's own net} -body {
    access::points [case access_chain access_chain_joined] A
} -result {{0.240 1.680} {0.240 2.100}}

test chain-apart {the same OBS 5 nm apart is another net} -body {
    access::crossings [case access_chain access_chain_apart] A
} -result {{0.240 1.680 Metal1} {0.240 2.100 {}}}

test clear-diagonal {diagonal spacing is the corner distance, 0.18 um passing} -body {
    list [access::clear {0 0 100 100} {{208 244 400 400}} 180] \
        [access::clear {0 0 100 100} {{207 244 400 400}} 180]
} -result {1 0}

test clear-touching {a touching rectangle is too close} -body {
    access::clear {0 0 100 100} {{500 500 600 600} {100 50 200 200}} 180
} -result 0

test covered-union {a cut across two port rectangles lies inside their union} -body {
    list [access::covered {10 10 30 30} {{0 0 20 40} {20 0 40 40}}] \
        [access::covered {10 10 30 30} {{0 0 20 40} {21 0 40 40}}]
} -result {1 0}

# Metal2 tracks
test track-right-030 {a Metal2 shape 0.30 um right of a track blocks it} -body {
    dict get [access::budget [case access_tracks access_track_right_030]] free
} -result 0.240

test track-right-031 {a Metal2 shape 0.31 um right of a track leaves it free} -body {
    dict get [access::budget [case access_tracks access_track_right_031]] free
} -result {0.240 0.720}

test track-left-030 {a Metal2 shape 0.30 um left of a track blocks it} -body {
    dict get [access::budget [case access_tracks access_track_left_030]] free
} -result 1.200

test track-left-031 {a Metal2 shape 0.31 um left of a track leaves it free} -body {
    dict get [access::budget [case access_tracks access_track_left_031]] free
} -result {0.720 1.200}

test budget-met {exactly half the tracks free meets the budget} -body {
    set macro [case access_budget access_budget_met]
    list [dict get [access::budget $macro] met] [access::failures $macro]
} -result {1 {}}

test budget-missed {one track fewer misses it} -body {
    set macro [case access_budget access_budget_missed]
    list [dict get [access::budget $macro] met] [access::failures $macro]
} -result {0 {{access_budget_missed leaves 1 of 4 Metal2 tracks free, under half}}}

test budget-odd {two free of five tracks misses it} -body {
    dict get [access::budget [case access_budget access_budget_odd]] met
} -result 0

# Straps
test strap-slack {straps 2.5 nm off their tracks to either side pass} -body {
    set macro [case access_straps access_strap_slack]
    list [access::off_track $macro] [access::failures $macro]
} -result {{} {}}

test strap-off {straps 5 nm off their tracks to either side fail} -body {
    access::off_track [case access_straps access_strap_off]
} -result {{OBS 0.150 1.000 0.340 2.000 0.2450 0.240} {OBS 0.620 1.000 0.810 2.000 0.7150 0.720}}

# Bad inputs
test lef-missing {a missing LEF fails} -body {
    case access_no_such_file access_two_points
} -returnCodes error -match glob -result {missing LEF*}

test lef-no-macro {a LEF without the macro fails} -body {
    case access_two_points no_such_cell
} -returnCodes error -match glob -result {*no MACRO no_such_cell}

test rect-short {a RECT with three numbers fails} -body {
    case access_garbled access_garbled_short
} -returnCodes error -match glob -result {*access_garbled.lef:14: garbled RECT*}

test rect-letter {a RECT with a letter for a digit fails} -body {
    case access_garbled access_garbled_letter
} -returnCodes error -match glob -result {*access_garbled.lef:49: garbled RECT*}

test polygon {a POLYGON, which the checks cannot measure, fails} -body {
    case access_garbled access_polygon
} -returnCodes error -match glob -result {*unsupported POLYGON*}

test off-site {a width 5 nm past a whole number of sites fails} -body {
    case access_garbled access_off_site
} -returnCodes error -match glob -result {*0.965 um wide, not a whole number of sites}

test macro-no-size {a macro without SIZE fails} -body {
    case access_nosize access_nosize
} -returnCodes error -match glob -result {*MACRO access_nosize has no SIZE}

# Command line
test command-pass {the command passes a good cell} -body {
    command $cases/access_two_points.lef
} -result 0

test command-fail {the command fails a cell that breaks a rule} -body {
    command $cases/access_two_points.lef $cases/access_one_point.lef
} -result 1

test command-bad-input {the command fails a garbled file} -body {
    command $cases/access_two_points.lef $cases/access_garbled.lef
} -result 1

test command-missing {the command fails a missing file} -body {
    command $cases/access_no_such_file.lef
} -result 1

test command-empty {the command fails with no file} -body {
    command
} -result 1

# Committed abstracts
test cells-committed {every committed abstract gives two access points a pin, half its tracks free and straps on track} -body {
    set problems {}
    foreach cell $cells {
        puts "checking $cell"
        lappend problems {*}[access::failures [access::read $root/cells/$cell/$cell.lef $cell]]
    }
    set problems
} -result {}

cleanupTests
