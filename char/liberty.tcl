# Write Liberty and Verilog specify blocks from characterisation results
# usage: tclsh char/liberty.tcl CORNER CELL ...
set root [file normalize [file dirname [info script]]/..]
source $root/char/setup.tcl
source $root/char/measure.tcl
source $root/char/constraints.tcl
source $root/scripts/views.tcl

namespace eval liberty {
    # grid point of the Verilog specify delays: second slew and second load
    variable specify_point {1 1}
}

# Highest power of a listed overlap state and of every scanned state that holds it
proc liberty::worst_holding {runs state power} {
    foreach run $runs {
        if {[dict get $run kind] eq "scan" && [char::state_holds [dict get $run state] $state]} {
            set power [expr {max($power, [dict get $run measured power])}]
        }
    }
    return $power
}

# Read one result file written by the characteriser
proc liberty::read_result {path} {
    set text [views::slurp $path {characterisation result}]
    if {[catch {dict size $text}] || ![dict exists $text runs] || ![dict exists $text spec]} {
        error "garbled characterisation result: $path"
    }
    return $text
}

# Table of one measured quantity: rows by slew, columns by load, worst side state at each point
proc liberty::table {runs kind slews loads pick} {
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            set values {}
            foreach run $runs {
                if {[dict get $run kind] ni $kind} continue
                if {abs([dict get $run slew] - $slew) > 1e-12 || abs([dict get $run load] - $load) > 1e-12} continue
                set value [{*}$pick [dict get $run measured]]
                if {$value ne ""} {lappend values $value}
            }
            if {[llength $values] == 0} {
                error "no $kind run at slew $slew and load $load"
            }
            lappend row [measure::worst $values]
        }
        lappend rows $row
    }
    return $rows
}

# A measured field of one output at one edge, empty where the run does not move it
proc liberty::field {output edge field measured} {
    if {![dict exists $measured $output ${edge}_$field]} {return ""}
    return [dict get $measured $output ${edge}_$field]
}

# A measured field of an input-arc run
proc liberty::value {field measured} {
    return [dict get $measured $field]
}

# Format a table in ns or pJ for Liberty
proc liberty::values {rows scale indent} {
    set lines {}
    foreach row $rows {
        lappend lines "\"[join [lmap v $row {format %.6g [expr {$v * $scale}]}] {, }]\""
    }
    return "values ( \\\n$indent[join $lines ", \\\n$indent"] \\\n$indent);"
}

# Liberty condition of a state, such as "CLKB & !AH"
proc liberty::when {state} {
    set terms {}
    foreach {pin level} $state {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms " & "]
}

# One timing or power table group
proc liberty::group {name template rows scale slews loads} {
    set indent "            "
    set text "          $name ($template) {\n"
    append text "$indent  index_1 (\"[join $slews {, }]\");\n"
    append text "$indent  index_2 (\"[join $loads {, }]\");\n"
    append text "$indent  [liberty::values $rows $scale "$indent    "]\n"
    append text "          }\n"
    return $text
}

# Setup to the evaluate edge and hold to the precharge edge of one input rail, and its
# specify checks at the first point of the grid
proc liberty::constraint_groups {constraints clock precharge pin} {
    set evaluate_edge [expr {$precharge ? "falling" : "rising"}]
    set precharge_edge [expr {$precharge ? "rising" : "falling"}]
    set clock_slews [dict get $constraints clock_slews]
    set data_slews [dict get $constraints data_slews]
    set searches [dict get $constraints searches]
    set text ""
    set checks {}
    foreach kind {setup hold} type [list setup_$evaluate_edge hold_$precharge_edge] table {rise_constraint fall_constraint} {
        # rows by the rail's slew, columns by the clock's, as the kit's tables are
        set rows {}
        foreach data_slew $data_slews {
            set row {}
            foreach clock_slew $clock_slews {
                lappend row [dict get [constraints::worst $searches $kind $pin $clock_slew $data_slew] value]
            }
            lappend rows $row
        }
        set indent "        "
        append text "      timing () {\n        related_pin : \"$clock\";\n        timing_type : $type;\n"
        append text "        $table (constraint_[llength $data_slews]x[llength $clock_slews]) {\n"
        append text "$indent  index_1 (\"[join $data_slews {, }]\");\n"
        append text "$indent  index_2 (\"[join $clock_slews {, }]\");\n"
        append text "$indent  [liberty::values $rows 1e9 "$indent    "]\n"
        append text "        }\n      }\n"
        set edge [expr {$kind eq "setup" ? $evaluate_edge : $precharge_edge}]
        lappend checks [list $kind $pin [format %.4f [expr {[lindex $rows 0 0] * 1e9}]] $clock [expr {$edge eq "rising" ? "posedge" : "negedge"}]]
    }
    return [list $text $checks]
}

# The cell group of one characterised cell, and its specify delays and checks
proc liberty::cell {root result {constraints ""}} {
    set cell [dict get $result cell]
    set spec [dict get $result spec]
    set runs [dict get $result runs]
    set clock [dict get $spec clock]
    set precharge [dict get $spec precharge]
    # take the area from the abstract just built, so that Liberty follows the layout
    set macro [views::lef_macro $root/build/lef/$cell.lef $cell]
    set area [format %.4f [expr {[dict get $macro width] * [dict get $macro height]}]]
    set specify {}
    set checks {}
    lassign $liberty::specify_point si li
    if {$constraints ne "" && [dict get $constraints cell] ne $cell} {
        error "$cell: the constraints result belongs to [dict get $constraints cell]"
    }

    # a comment above the cell names its pins that draw DC current
    set text ""
    foreach run $runs {
        if {[dict get $run kind] ne "capacitance"} continue
        if {![dict exists $run measured dc_current]} {
            error "$cell: the capacitance run of [dict get $run pin] has no DC current; characterise again"
        }
        set current [dict get $run measured dc_current]
        if {abs($current) >= $char::overlap_floor} {
            append text [format "  /* %s draws %.3g uA DC when high with %s; its capacitance leaves that current out. */\n" \
                [dict get $run pin] [expr {$current * 1e6}] [liberty::when [dict get $run state]]]
        }
    }
    if {$constraints ne "" && [dict exists $spec sides]} {
        append text "  /* Setup and hold of [join [dict keys [dict get $spec sides]] {, }] are the worst over the side states that\n"
        append text "     the arc list names, not over every other pair resolved either way. */\n"
    }
    if {$constraints ne "" && [dict exists $spec previous]} {
        append text "  /* Its clocked histories run after the [llength [dict get $spec previous]] previous vectors that the arc list names,\n"
        append text "     not after every vector. */\n"
    }
    append text "  cell ($cell) {\n"
    append text "    area : $area;\n"

    # leakage of the listed states and the overlap states; the cell's figure leaves the overlap out
    set powers {}
    foreach run $runs {
        if {[dict get $run kind] ni {leakage overlap}} continue
        set power [dict get $run measured power]
        if {[dict get $run kind] eq "leakage"} {lappend powers $power}

        # an overlap state stands for every state that holds it, so it takes the worst scanned one
        if {[dict get $run kind] eq "overlap"} {
            set power [liberty::worst_holding $runs [dict get $run state] $power]
        }
        append text "    leakage_power () {\n      when : \"[liberty::when [dict get $run state]]\";\n      value : [format %.5g [expr {$power * 1e12}]];\n    }\n"
    }
    if {[llength $powers] == 0} {
        error "$cell: no leakage state measured"
    }
    set mean [expr {[tcl::mathop::+ {*}$powers] / [llength $powers]}]
    append text "    cell_leakage_power : [format %.5g [expr {$mean * 1e12}]];\n"
    append text "    pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : VDD;\n    }\n"
    append text "    pg_pin (VSS) {\n      pg_type : primary_ground;\n      voltage_name : VSS;\n    }\n"

    # input pins with their capacitance
    set clock_caps {}
    foreach run $runs {
        if {[dict get $run kind] eq "clock"} {lappend clock_caps [dict get $run measured clock_cap]}
    }
    set caps [dict create $clock [list [expr {[tcl::mathop::+ {*}$clock_caps] / [llength $clock_caps]}] {} {}]]
    foreach run $runs {
        if {[dict get $run kind] ne "capacitance"} continue
        set rise [dict get $run measured rise_cap]
        set fall [dict get $run measured fall_cap]
        dict set caps [dict get $run pin] [list [expr {($rise + $fall) / 2}] $rise $fall]
    }
    foreach pin [concat $clock [dict get $spec inputs]] {
        if {![dict exists $caps $pin]} {
            error "$cell: no capacitance measured for $pin"
        }
        lassign [dict get $caps $pin] cap rise fall
        append text "    pin ($pin) {\n      direction : input;\n      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
        append text "      capacitance : [format %.5f [expr {$cap * 1e12}]];\n"
        if {$rise ne ""} {
            append text "      rise_capacitance : [format %.5f [expr {$rise * 1e12}]];\n"
            append text "      fall_capacitance : [format %.5f [expr {$fall * 1e12}]];\n"
        }

        # every rail of a pair: setup to the evaluate edge, hold to the precharge edge
        if {$constraints ne "" && $pin ne $clock && [lsearch -exact [concat {*}[dict get $spec pairs]] $pin] >= 0} {
            lassign [liberty::constraint_groups $constraints $clock $precharge $pin] groups pin_checks
            append text $groups
            lappend checks {*}$pin_checks
        }
        append text "    }\n"
    }

    # output pins: clock arcs on the 5 by 5 grid, input arcs on the 3 by 3 grid
    foreach output [dict get $spec outputs] {
        append text "    pin ($output) {\n      direction : output;\n      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
        append text "      function : \"[dict get $spec functions $output]\";\n"
        append text "      max_capacitance : [lindex [char::clock_loads $spec] end];\n"

        # which way the output moves at the evaluate edge
        set dirs {}
        foreach run $runs {
            if {[dict get $run kind] eq "clock" && [dict exists $run measured $output eval_dir]} {
                lappend dirs [dict get $run measured $output eval_dir]
            }
        }
        set dirs [lsort -unique $dirs]
        if {[llength $dirs] != 1} {
            error "$cell: $output moves both ways at the evaluate edge ($dirs)"
        }
        set eval_out $dirs
        set eval_clock [expr {$precharge ? "fall" : "rise"}]
        set sense [expr {$eval_out eq $eval_clock ? "positive_unate" : "negative_unate"}]
        set rise_edge [expr {$eval_out eq "rise" ? "eval" : "pre"}]
        set fall_edge [expr {$eval_out eq "rise" ? "pre" : "eval"}]

        set slews $char::clock_slews
        set loads [char::clock_loads $spec]
        set size [llength $slews]x[llength $loads]
        # the evaluate edge takes the slowest of its three histories
        set kinds [dict create eval {clock cold arrival} pre clock]
        if {[dict exists $spec steady_cycle]} {
            dict set kinds eval clock
        }
        set cell_rise [liberty::table $runs [dict get $kinds $rise_edge] $slews $loads [list liberty::field $output $rise_edge delay]]
        set rise_tran [liberty::table $runs [dict get $kinds $rise_edge] $slews $loads [list liberty::field $output $rise_edge slew]]
        set cell_fall [liberty::table $runs [dict get $kinds $fall_edge] $slews $loads [list liberty::field $output $fall_edge delay]]
        set fall_tran [liberty::table $runs [dict get $kinds $fall_edge] $slews $loads [list liberty::field $output $fall_edge slew]]
        append text "      timing () {\n        related_pin : \"$clock\";\n        timing_sense : $sense;\n        timing_type : combinational;\n"
        if {[dict exists $spec conditional]} {
            append text "        when : \"[liberty::when [lindex [dict get $spec clock_arcs $output] 0]]\";\n"
        }
        append text [liberty::group cell_rise delay_$size $cell_rise 1e9 $slews $loads]
        append text [liberty::group rise_transition delay_$size $rise_tran 1e9 $slews $loads]
        append text [liberty::group cell_fall delay_$size $cell_fall 1e9 $slews $loads]
        append text [liberty::group fall_transition delay_$size $fall_tran 1e9 $slews $loads]
        append text "      }\n"
        set rise_power [liberty::table $runs clock $slews $loads [list liberty::field $output $rise_edge energy]]
        set fall_power [liberty::table $runs clock $slews $loads [list liberty::field $output $fall_edge energy]]
        append text "      internal_power () {\n        related_pin : \"$clock\";\n"

        # the energy was measured in the arc's one state, as its delay was
        if {[dict exists $spec conditional]} {
            append text "        when : \"[liberty::when [lindex [dict get $spec clock_arcs $output] 0]]\";\n"
        }
        append text [liberty::group rise_power energy_$size $rise_power 1e12 $slews $loads]
        append text [liberty::group fall_power energy_$size $fall_power 1e12 $slews $loads]
        append text "      }\n"
        lappend specify [list $clock $output \
            [format %.4f [expr {[lindex $cell_rise $si $li] * 1e9}]] [format %.4f [expr {[lindex $cell_fall $si $li] * 1e9}]]]

        # input arcs: the input rises during evaluation
        dict for {key states} [dict get $spec input_arcs] {
            lassign $key input arc_output
            if {$arc_output ne $output} continue
            set arc_runs [lmap run $runs {
                expr {[dict get $run kind] eq "input" && [dict get $run input] eq $input && [dict get $run output] eq $output ? $run : [continue]}
            }]
            set dirs [lsort -unique [lmap run $arc_runs {dict get $run measured direction}]]
            if {[llength $dirs] != 1} {
                error "$cell: $output moves both ways as $input rises ($dirs)"
            }
            set slews $char::input_slews
            set loads $char::input_loads
            set delay [liberty::table $arc_runs input $slews $loads {liberty::value delay}]
            set tran [liberty::table $arc_runs input $slews $loads {liberty::value slew}]
            set power [liberty::table $arc_runs input $slews $loads {liberty::value energy}]
            set sense [expr {$dirs eq "rise" ? "positive_unate" : "negative_unate"}]
            append text "      timing () {\n        related_pin : \"$input\";\n        timing_sense : $sense;\n        timing_type : combinational;\n"
            append text [liberty::group cell_$dirs delay_3x3 $delay 1e9 $slews $loads]
            append text [liberty::group ${dirs}_transition delay_3x3 $tran 1e9 $slews $loads]
            append text "      }\n"
            append text "      internal_power () {\n        related_pin : \"$input\";\n"
            append text [liberty::group ${dirs}_power energy_3x3 $power 1e12 $slews $loads]
            append text "      }\n"
            set value [format %.4f [expr {[lindex $delay $si $li] * 1e9}]]
            lappend specify [list $input $output $value $value]
        }
        append text "    }\n"
    }
    append text "  }\n"
    return [list $text $specify $checks]
}

# The library header of one corner
proc liberty::header {corner_name corner {load_grids {}}} {
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set name sdl_$corner_name
    set text "/* Generated by char/liberty.tcl from the characteriser's ngspice runs (char/characterise.tcl); do not edit. */\n"
    append text "/* Delay from 50% to 50% of VDD, transition from 20% to 80%, inputs driven by a straight ramp.\n"
    append text "   Clock arcs start from inputs settled during precharge. Energies in pJ are drawn from VDD over\n"
    append text "   [format %.3g [expr {$char::energy_window * $char::phase * 1e9}]] ns after the edge, less the VDD power at the DC operating point of the new\n"
    append text "   state over that time and, where the output rises, the load's charge over that time times VDD\n"
    append text "   (C*VDD^2 once the output has settled).\n"
    append text "   Leakage is the power from every source at the DC operating point of its state, input drivers\n"
    append text "   included. In a precharge state with an input pair resolved, current also flows from the pair's\n"
    append text "   high rail through the cell into its low rail (overlap); those states are listed too, and\n"
    append text "   cell_leakage_power is the mean of the states without overlap.\n"
    append text "   Pin capacitance is the charge into the pin over its edge and [format %.3g [expr {$char::pin_span * 1e12}]] ps after it, less the DC\n"
    append text "   current that the pin draws at the same voltage, over VDD; the clock pin's is taken over the\n"
    append text "   energy window, less its current at the operating point of the new state.\n"
    append text "   Setup and hold of every rail of an input pair are taken at the knee, with [format %.3g [expr {$constraints::load * 1e15}]] fF on each output and\n"
    append text "   every other pair resolved either way, as the worst of three histories: every pair settled at\n"
    append text "   its level from the DC point; every pair empty from the DC point and the other pairs resolving\n"
    append text "   [format %.3g [expr {$constraints::resolve_lead * 1e9}]] ns before CLKB falls (a cold start); and a clocked evaluation of each previous vector,\n"
    append text "   [format %.3g [expr {$constraints::precharge * 1e9}]] ns of precharge with every pair empty and the other pairs resolving as before.\n"
    append text "   Setup to CLKB falling is the negative of the latest\n"
    append text "   arrival of the rail's rising 50% point, from CLKB's 50% point, at which the output that must stay\n"
    append text "   low peaks at no more than [format %.3g $constraints::limit] of VDD. Hold to CLKB rising is the earliest time of the\n"
    append text "   rail's falling 50% point, from CLKB's 50% point, at which that output stays as low. The search\n"
    append text "   halves its window to [format %.2g [expr {[constraints::resolution] * 1e12}]] ps and keeps the safe end. Where nothing breaks inside the\n"
    append text "   window (setup [format %.0f [expr {[lindex [dict get $constraints::windows setup] 1] * 1e12}]] ps after CLKB falls, hold [format %.0f [expr {-[lindex [dict get $constraints::windows hold] 1] * 1e12}]] ps before it rises), the\n"
    append text "   figure is the window's end. */\n"
    append text "library ($name) \{\n"
    foreach {key value} [list delay_model table_lookup time_unit {"1ns"} voltage_unit {"1V"} \
            current_unit {"1uA"} leakage_power_unit {"1pW"} pulling_resistance_unit {"1kohm"}] {
        append text "  $key : $value;\n"
    }
    append text "  capacitive_load_unit (1, pf);\n"
    foreach dir {rise fall} {
        append text "  input_threshold_pct_$dir : $char::delay_pct;\n"
        append text "  output_threshold_pct_$dir : $char::delay_pct;\n"
        append text "  slew_lower_threshold_pct_$dir : $char::slew_lower_pct;\n"
        append text "  slew_upper_threshold_pct_$dir : $char::slew_upper_pct;\n"
    }
    append text "  slew_derate_from_library : 1;\n"
    append text "  nom_process : 1;\n  nom_temperature : $temp;\n  nom_voltage : $vdd;\n"
    append text "  operating_conditions ($corner_name) {\n    process : 1;\n    temperature : $temp;\n    voltage : $vdd;\n  }\n"
    append text "  default_operating_conditions : $corner_name;\n"
    append text "  voltage_map (VDD, $vdd);\n  voltage_map (VSS, 0);\n"
    # the full grid, and one template for each shorter load grid that a cell's max_load leaves
    set grids [list [llength $char::clock_slews]x[llength $char::clock_loads] $char::clock_slews $char::clock_loads]
    foreach loads [lsort -command {apply {{a b} {expr {[llength $a] - [llength $b]}}}} $load_grids] {
        if {$loads eq $char::clock_loads} continue
        lappend grids [llength $char::clock_slews]x[llength $loads] $char::clock_slews $loads
    }
    lappend grids 3x3 $char::input_slews $char::input_loads
    foreach {name slews loads} $grids {
        append text "  lu_table_template (delay_$name) {\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
        append text "    index_1 (\"[join $slews {, }]\");\n    index_2 (\"[join $loads {, }]\");\n  }\n"
        append text "  power_lut_template (energy_$name) {\n    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n"
        append text "    index_1 (\"[join $slews {, }]\");\n    index_2 (\"[join $loads {, }]\");\n  }\n"
    }
    append text "  lu_table_template (constraint_2x2) {\n    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n"
    append text "    index_1 (\"[join $constraints::data_slews {, }]\");\n    index_2 (\"[join $constraints::clock_slews {, }]\");\n  }\n"
    # one point, for cells whose arc list names a constraint grid of one slew each
    append text "  lu_table_template (constraint_1x1) {\n    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n"
    append text "    index_1 (\"[lindex $constraints::data_slews 0]\");\n    index_2 (\"[lindex $constraints::clock_slews 0]\");\n  }\n"
    return $text
}

# Copy a cell's Verilog model to the build with its generated specify block renewed
proc liberty::write_specify {root cell paths point {checks {}}} {
    set path $root/cells/$cell/$cell.v
    set text [views::slurp $path]
    set begin "    // specify: generated by char/liberty.tcl"
    set end "    // end of generated specify"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "$path has no generated specify markers"
    }
    set block "$begin from the typical Liberty at $point\n    specify\n"
    foreach path_entry $paths {
        lassign $path_entry input output rise fall
        append block "        ($input => $output) = ($rise, $fall);\n"
    }
    foreach check $checks {
        lassign $check kind pin limit clock edge
        if {$kind eq "setup"} {
            append block "        \$setup(posedge $pin, $edge $clock, $limit);\n"
        } else {
            append block "        \$hold($edge $clock, negedge $pin, $limit);\n"
        }
    }
    append block "    endspecify\n"
    set text "[string range $text 0 [expr {$first - 1}]]$block[string range $text $last end]"
    file mkdir $root/build/verilog
    set out [open $root/build/verilog/$cell.v w]
    puts -nonewline $out $text
    close $out
}

# Write one corner's library from every cell's result; the typical corner also writes specify blocks
proc liberty::write {root corner_name cells {out_path ""}} {
    set corners [char::corners $root/signoff/sdl.limits.toml]
    if {![dict exists $corners $corner_name]} {
        error "unknown corner: $corner_name"
    }
    if {$out_path eq ""} {set out_path $root/build/lib/sdl_$corner_name.lib}
    set results [dict create]
    set grids {}
    foreach cell $cells {
        set result [liberty::read_result $root/build/char/$cell/$corner_name/result.tcl]
        dict set results $cell $result
        set loads [char::clock_loads [dict get $result spec]]
        if {$loads ni $grids} {lappend grids $loads}
    }
    set text [liberty::header $corner_name [dict get $corners $corner_name] $grids]
    set specify [dict create]
    foreach cell $cells {
        set result [dict get $results $cell]

        # a cell whose pairs must resolve before evaluation needs its setup and hold
        set constraints {}
        if {[constraints::needed [dict get $result spec]]} {
            set constraints [constraints::read_result $root/build/constraints/$cell/$corner_name/result.tcl]
        }
        lassign [liberty::cell $root $result $constraints] group paths checks
        append text $group
        dict set specify $cell [list $paths $checks]
    }
    append text "\}\n"
    file mkdir [file dirname $out_path]
    set out [open $out_path w]
    puts -nonewline $out $text
    close $out
    puts "liberty: wrote $out_path"
    return $specify
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh char/liberty.tcl CORNER CELL ..."
        exit 2
    }
    set cells [lrange $argv 1 end]
    if {[catch {
        set specify [liberty::write $root [lindex $argv 0] $cells]
        if {[string match typ* [lindex $argv 0]]} {
            lassign $liberty::specify_point si li
            set point "slew [lindex $char::clock_slews $si] ns and load [lindex $char::clock_loads $li] pF (input arcs: slew [lindex $char::input_slews $si] ns, load [lindex $char::input_loads $li] pF; checks: input and clock slews [lindex $constraints::data_slews 0] and [lindex $constraints::clock_slews 0] ns)"
            dict for {cell entry} $specify {
                lassign $entry paths checks
                liberty::write_specify $root $cell $paths $point $checks
            }
        }
    } message]} {
        puts stderr "liberty: $message"
        exit 1
    }
}
