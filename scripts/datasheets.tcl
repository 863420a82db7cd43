# Datasheets of the SDL cells
# usage: tclsh scripts/datasheets.tcl [RUN_FOLDER [OUT_FOLDER]]
set root [file normalize [file dirname [info script]]/..]
source $root/char/second.tcl
source $root/char/liberty.tcl
source $root/bench/constraints.tcl
source $root/scripts/listed.tcl
package require json
package require sha256

namespace eval datasheets {
    # What each page holds. delay: the delay bench's outputs and starts (CLKB or the pair
    # resolved last); kit: the nearest kit cell, how many of it, and the prefixes of its
    # delay and energy figures. A kit delay input list that is empty names one chain figure.
    variable cells {
        sdl_and2_1 {
            about "two-input SDL AND gate on dual-rail pairs A and B"
            short and2
            delay {outputs {qh ql} starts {clkb a b}}
            kit {cell sg13g2_and2_1 count 1 delay kit_and2 inputs {a b} energy kit_and2}
            precharge 1
        }
        sdl_xor2_1 {
            about "two-input SDL XOR gate on dual-rail pairs A and B"
            short xor2
            delay {outputs {qh ql} starts {clkb a b}}
            kit {cell sg13g2_xor2_1 count 1 delay kit_xor2 inputs {a b} energy kit_xor2}
            precharge 1
        }
        sdl_cmpg_1 {
            about "completion generator, whose CMP falls once CLK is high and either rail of a pair has risen"
            short cmpg
            delay {}
            kit {}
            precharge 0
        }
        sdl_mcc4_1 {
            about "four-bit SDL Manchester carry chain, not yet in the signed library"
            short mcc4
            delay {outputs {c4h c4l} starts {clkb g0}}
            kit {cell sg13g2_a21o_1 count 4 delay kit_carry inputs {} energy kit_mcc4}
            precharge 1
        }
    }

    # Benches whose logs the pages read
    variable benches {width delay energy precharge}

    # Energy parts in the order of the bench's split
    variable energy_parts {
        input_fj {Input (fJ)}
        overlap_fj {Overlap, part of input (fJ)}
        internal_fj {Internal (fJ)}
        clock_fj {Clock (fJ)}
        total_fj {Total (fJ)}
        load_fj {Load, not in the total (fJ)}
        overlap_ps {Open window (ps)}
        overlap_fj_per_ps {Overlap rate (fJ/ps)}
    }

    # Slew of the Liberty rows that the pages show, in ns
    variable slew 0.05
}

# Figures of one bench log: dict name -> value
proc datasheets::read_log {path} {
    set text [views::slurp $path {bench log}]
    set figures [dict create]
    foreach line [split $text \n] {
        if {![string match {* = *} $line]} continue
        if {![regexp {^(\w+) = (\S+)\s*$} $line -> name value] || ![measure::finite $value]} {
            error "garbled figure line in $path: $line"
        }
        if {[dict exists $figures $name]} {
            error "figure $name printed twice in $path"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "no figures in $path"
    }
    return $figures
}

# One figure of a bench at a corner, failing when the bench did not print it
proc datasheets::figure {logs bench corner name} {
    if {![dict exists $logs $bench $corner $name]} {
        error "the $bench bench printed no $name at $corner ([dict get $logs $bench path $corner])"
    }
    return [dict get $logs $bench $corner $name]
}

# Logs of every bench at every corner; a bench absent from the run passes only while listed
proc datasheets::read_logs {sources corners} {
    variable benches
    set logs [dict create]
    foreach bench $benches {
        set folder [dict get $sources run]/spec/$bench
        if {![file isdirectory $folder]} {
            set reason [listed::reason [dict get $sources pending] plan:bench:$bench]
            if {$reason eq ""} {
                error "the run holds no $bench bench ($folder) and signoff/pending does not list plan:bench:$bench"
            }
            dict set logs $bench absent $reason
            continue
        }
        foreach corner $corners {
            set path $folder/$corner/command.log
            dict set logs $bench path $corner [datasheets::relative [dict get $sources root] $path]
            dict set logs $bench $corner [datasheets::read_log $path]
        }
    }
    return $logs
}

# The run's report: version, verdict, inputs and the worst value of each spec row
proc datasheets::read_report {path} {
    set text [views::slurp $path {signoff report}]
    if {[catch {json::json2dict $text} report]} {
        error "garbled signoff report $path: $report"
    }
    foreach key {version verdict inputs checks} {
        if {![dict exists $report $key]} {
            error "signoff report $path has no $key"
        }
    }
    if {![dict exists $report checks spec figures]} {
        error "signoff report $path holds no spec check"
    }
    set rows [dict create]
    dict for {name entry} [dict get $report checks spec figures] {
        if {![regexp {^spec\.(\w+)$} $name -> row] || ![dict exists $entry value] || ![measure::finite [dict get $entry value]]} {
            error "garbled spec figure $name in $path"
        }
        dict set rows $row [list [dict get $entry value] [datasheets::row_corner $report $row $path]]
    }
    return [dict create version [dict get $report version] verdict [dict get $report verdict] \
        inputs [dict get $report inputs] rows $rows]
}

# Corner of a spec row's value, from the text of its item or of its stretch-row note
proc datasheets::row_corner {report row path} {
    set texts {}
    if {[dict exists $report checks spec items]} {
        foreach item [dict get $report checks spec items] {
            if {[dict exists $item name] && [dict get $item name] eq $row && [dict exists $item text]} {
                lappend texts [dict get $item text]
            }
        }
    }
    if {[dict exists $report checks spec notes]} {
        foreach note [dict get $report checks spec notes] {
            if {[string match "stretch row $row, *" $note]} {
                lappend texts $note
            }
        }
    }
    if {[llength $texts] != 1 || ![regexp {\) at (\w+);} [lindex $texts 0] -> corner]} {
        error "signoff report $path names no single corner for spec row $row"
    }
    return $corner
}

# Commit and command of the run, written by make signoff beside the report
proc datasheets::read_record {path} {
    set record [dict create]
    foreach line [split [views::slurp $path {run record}] \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^(commit|command) (\S.*)$} $line -> key value]} {
            error "garbled line in run record $path: $line"
        }
        dict set record $key $value
    }
    foreach key {commit command} {
        if {![dict exists $record $key]} {error "run record $path has no $key"}
    }
    return $record
}

# Whether a file is one that the run read: 1 when its hash matches, 0 when the run did not read it
proc datasheets::same_input {report root path} {
    set key [datasheets::relative $root $path]
    if {![dict exists $report inputs $key]} {
        return 0
    }
    if {[sha2::sha256 -hex -filename $path] ne [dict get $report inputs $key]} {
        error "$key differs from the file that the signoff run read; run signoff again"
    }
    return 1
}

# Fail unless a file the run did not read is the one of the run's commit
proc datasheets::committed {root commit path} {
    set commit [lindex $commit 0]
    set name [datasheets::relative $root $path]
    if {[catch {exec git -C $root diff --quiet $commit -- $name} message]} {
        error "$name is not the file of the run's commit $commit, and the run did not read it: $message"
    }
}

# Greatest of a list of {label value} pairs, the first on a tie
proc datasheets::greatest {pairs} {
    if {[llength $pairs] == 0} {
        error "nothing to pick the greatest of"
    }
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[lindex $pair 1] > [lindex $best 1]} {
            set best $pair
        }
    }
    return $best
}

# Liberty cell of a corner
proc datasheets::liberty_cell {libraries corner cell} {
    set library [dict get $libraries $corner]
    set found [second::children $library cell $cell]
    if {[llength $found] != 1} {
        error "[dict get $library path] holds [llength $found] cells $cell, not one"
    }
    return [lindex $found 0]
}

# Read a Liberty file in ns, pF and pW
proc datasheets::read_liberty {path {name ""}} {
    set library [second::parse_liberty [views::slurp $path Liberty]]
    set units [list time_unit 1ns leakage_power_unit 1pW]
    foreach {attribute unit} $units {
        if {[second::attribute $library $attribute] ne $unit} {
            error "$path: $attribute is not $unit"
        }
    }
    if {[string tolower [join [second::attribute $library capacitive_load_unit]]] ne "1 pf"} {
        error "$path: capacitive load unit is not 1 pf"
    }
    dict set library path [expr {$name eq "" ? $path : $name}]
    return $library
}

# A number attribute of a Liberty group
proc datasheets::number {group name} {
    set value [second::attribute $group $name]
    if {![measure::finite $value]} {
        error "Liberty [dict get $group type] ([dict get $group name]) has a garbled $name: $value"
    }
    return $value
}

# Numbers of a Liberty index or values row
proc datasheets::numbers {text what} {
    set values [lmap word [split $text ,] {string trim $word}]
    foreach value $values {
        if {![measure::finite $value]} {
            error "garbled Liberty $what: '$value'"
        }
    }
    return $values
}

# Row of a table at one slew: {loads values}, from its index_1 entry nearest the slew
proc datasheets::table_row {table slew} {
    set index_1 [datasheets::numbers [join [second::attribute $table index_1]] index_1]
    set index_2 [datasheets::numbers [join [second::attribute $table index_2]] index_2]
    set rows [second::attribute $table values]
    if {[llength $rows] != [llength $index_1]} {
        error "Liberty [dict get $table type] holds [llength $rows] rows for [llength $index_1] slews"
    }
    set nearest 0
    for {set i 1} {$i < [llength $index_1]} {incr i} {
        if {abs([lindex $index_1 $i] - $slew) < abs([lindex $index_1 $nearest] - $slew)} {
            set nearest $i
        }
    }
    set values [datasheets::numbers [lindex $rows $nearest] values]
    if {[llength $values] != [llength $index_2]} {
        error "Liberty [dict get $table type] holds [llength $values] values for [llength $index_2] loads"
    }
    return [list [lindex $index_1 $nearest] $index_2 $values]
}

# Markdown table from a header and rows
proc datasheets::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "a table row holds [llength $row] cells for [llength $header] columns"
        }
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

proc datasheets::fmt {format value} {
    return [format $format $value]
}

# Size and area of the cell beside its kit cells
proc datasheets::size_section {sources libraries corners cell entry} {
    set corner [lindex $corners 0]
    set site [views::lef_site [dict get $sources site_lef] DoubleSite]
    set macro [views::lef_macro [string map [list @cell $cell] [dict get $sources cell_lef]] $cell]
    if {[dict get $macro site] ne "DoubleSite"} {
        error "$cell is placed on [dict get $macro site], not DoubleSite"
    }
    set area [datasheets::number [datasheets::liberty_cell $libraries $corner $cell] area]
    set columns [list [datasheets::size_column $cell 1 $macro $site $area]]
    set header [list Figure $cell]

    set kit [dict get $entry kit]
    if {[dict size $kit]} {
        set kit_cell [dict get $kit cell]
        set count [dict get $kit count]
        set kit_macro [views::lef_macro [dict get $sources kit_lef] $kit_cell]
        set kit_site [views::lef_site [dict get $sources kit_lef] [dict get $kit_macro site]]
        set kit_area [datasheets::number [second::child [dict get $sources kit_libraries $corner] cell $kit_cell] area]
        lappend columns [datasheets::size_column $kit_cell $count $kit_macro $kit_site $kit_area]
        lappend header [expr {$count > 1 ? "$count × $kit_cell" : $kit_cell}]
    }

    set labels {{Width (um)} {Height (um)} Sites {Area (um2)}}
    set rows {}
    foreach label $labels index {0 1 2 3} {
        lappend rows [list $label {*}[lmap column $columns {lindex $column $index}]]
    }
    set text "## Size\n\n[datasheets::table $header $rows]\n\n"
    append text "Width and height come from the LEF, the area from Liberty ([dict get $sources liberty $corner]"
    if {[dict size $kit]} {
        append text " and the kit's [file tail [dict get $sources kit_liberty $corner]]"
    }
    append text "). A site of the library is [dict get $site width] um wide and [dict get $site height] um high, two rows of the kit's CoreSite.\n"
    return $text
}

# One column of the size table, checking LEF against Liberty
proc datasheets::size_column {cell count macro site area} {
    set width [dict get $macro width]
    set height [dict get $macro height]
    if {abs($width * $height - $area) > 1e-3 * $area} {
        error "$cell: the LEF gives $width by $height um and Liberty $area um2"
    }
    set sites [expr {$width / [dict get $site width]}]
    if {abs($sites - round($sites)) > 1e-6 || [dict get $site height] != $height} {
        error "$cell: $width by $height um is no whole number of [dict get $site width] by [dict get $site height] um sites"
    }
    set sites [expr {round($sites)}]
    return [list [format %.2f [expr {$count * $width}]] [format %.2f $height] \
        "[expr {$count * $sites}] [dict get $macro site]" [format %.2f [expr {$count * $area}]]]
}

# Function and pins from Liberty, with each input's role from the arc list
proc datasheets::pin_sections {sources libraries corners cell spec} {
    set roles [dict create [dict get $spec clock] "clock, precharge while [expr {[dict get $spec precharge] ? "high" : "low"}]"]
    foreach pair [dict get $spec pairs] {
        regexp {^(.+)H$} [lindex $pair 0] -> name
        foreach rail $pair level {high low} {
            dict set roles $rail "$level rail of pair $name"
        }
    }
    set pins {}
    foreach corner $corners {
        set group [datasheets::liberty_cell $libraries $corner $cell]
        foreach pin [second::children $group pin] {
            set name [dict get $pin name]
            if {$name ni $pins} {lappend pins $name}
            dict set found $name $corner $pin
        }
    }
    set inputs {}
    set outputs {}
    foreach name $pins {
        set directions {}
        set values {}
        set function ""
        foreach corner $corners {
            if {![dict exists $found $name $corner]} {
                error "$cell has no pin $name in [dict get $sources liberty $corner]"
            }
            set pin [dict get $found $name $corner]
            lappend directions [second::attribute $pin direction]
            if {[lindex $directions end] eq "input"} {
                lappend values [format %.2f [expr {[datasheets::number $pin capacitance] * 1e3}]]
            } else {
                lappend values [format %g [expr {[datasheets::number $pin max_capacitance] * 1e3}]]
                set function [second::attribute $pin function]
            }
        }
        if {[llength [lsort -unique $directions]] != 1} {
            error "$cell pin $name is [join $directions { and }] at [join $corners { and }]"
        }
        switch -- [lindex $directions 0] {
            input {
                if {![dict exists $roles $name]} {
                    error "$cell input $name is neither the clock nor a rail of a pair in the arc list"
                }
                lappend inputs [list $name [dict get $roles $name] {*}$values]
            }
            output {lappend outputs [list $name "`$function`" {*}$values]}
            default {error "$cell pin $name has direction [lindex $directions 0]"}
        }
    }
    if {[llength $outputs] == 0} {
        error "$cell has no output in Liberty"
    }

    set text "## Function and pins\n\n"
    append text [datasheets::table [list Output Function {*}[lmap corner $corners {string cat "Most load, $corner (fF)"}]] $outputs]
    append text "\n\n"
    append text [datasheets::table [list Input Role {*}[lmap corner $corners {string cat "Capacitance, $corner (fF)"}]] $inputs]
    append text "\n\nFunctions are Liberty's, with the clock in each, and the most load is each output's `max_capacitance`. "
    append text "Input capacitance is Liberty's `capacitance`, the mean of rise and fall.\n"
    return $text
}

# Liberty delays of every arc at one slew, over the loads of its table
proc datasheets::arc_section {sources libraries corners cell} {
    variable slew
    set text "## Timing arcs\n\n"
    foreach corner $corners {
        set group [datasheets::liberty_cell $libraries $corner $cell]
        set blocks [dict create]
        foreach pin [second::children $group pin] {
            foreach timing [second::children $pin timing] {
                set type [expr {[dict exists $timing attributes timing_type] ? [dict get $timing attributes timing_type] : "combinational"}]
                if {$type ne "combinational"} continue
                set related [second::attribute $timing related_pin]
                set when [expr {[dict exists $timing attributes when] ? " when `[dict get $timing attributes when]`" : ""}]
                foreach {table edge} {cell_rise rising cell_fall falling} {
                    if {[llength [second::children $timing $table]] == 0} continue
                    lassign [datasheets::table_row [second::child $timing $table ""] $slew] at loads values
                    set key [list $at $loads]
                    dict lappend blocks $key [list "$related to [dict get $pin name] $edge$when" \
                        {*}[lmap value $values {format %.1f [expr {$value * 1e3}]}]]
                }
            }
        }
        if {[dict size $blocks] == 0} {
            error "$cell has no delay table in [dict get $sources liberty $corner]"
        }
        dict for {key rows} $blocks {
            lassign $key at loads
            append text "At $corner, input slew [format %g [expr {$at * 1e3}]] ps, delay in ps:\n\n"
            set header [list Arc {*}[lmap load $loads {format "%g fF" [expr {$load * 1e3}]}]]
            append text [datasheets::table $header $rows] \n\n
        }
    }
    append text "From [join [lmap corner $corners {dict get $sources liberty $corner}] { and }], 50% to 50% of VDD.\n"
    return $text
}

# Setup and hold of every input rail from Liberty, at each table's first entry
proc datasheets::constraint_section {sources libraries corners cell spec} {
    set clock [dict get $spec clock]
    set rails [concat {*}[dict get $spec pairs]]
    set found [dict create]
    foreach corner $corners {
        set entries [bench::read_liberty [dict get $sources liberty $corner] $cell $clock]
        foreach entry $entries {
            set value [dict get $entry value]
            set mark [expr {[bench::at_window [dict get $entry kind] $value] ? " w" : ""}]
            dict set found [dict get $entry pin] [dict get $entry kind] $corner \
                "[format %.1f [expr {$value * 1e12}]]$mark"
            dict set found point "[format %g [expr {[dict get $entry data_slew] * 1e3}]] ps on the rail and [format %g [expr {[dict get $entry clock_slew] * 1e3}]] ps on $clock"
        }
    }
    if {[llength [dict get $spec input_arcs]] > 0} {
        if {[dict size $found] > 0} {
            error "$cell has input arcs and setup or hold tables"
        }
        return "## Setup and hold\n\n$cell takes its rails as they rise during evaluation, so Liberty gives it input arcs and no setup or hold.\n"
    }
    set rows {}
    foreach rail $rails {
        set row [list $rail]
        foreach kind {setup hold} {
            foreach corner $corners {
                if {![dict exists $found $rail $kind $corner]} {
                    error "$cell has no $kind of $rail in [dict get $sources liberty $corner]"
                }
                lappend row [dict get $found $rail $kind $corner]
            }
        }
        lappend rows $row
    }
    set header [list Rail {*}[lmap corner $corners {string cat "Setup, $corner"}] {*}[lmap corner $corners {string cat "Hold, $corner"}]]
    set text "## Setup and hold\n\n[datasheets::table $header $rows]\n\n"
    append text "In ps, setup to $clock falling and hold to $clock rising, at [dict get $found point]. "
    append text "A negative setup lets the rail arrive after $clock falls. A figure marked w is the end of the characteriser's search window, where nothing breaks. "
    append text "From the first entry of each table in [join [lmap corner $corners {dict get $sources liberty $corner}] { and }].\n"
    return $text
}

# Leakage states from Liberty, the overlap states apart
proc datasheets::leakage_section {sources libraries corners cell spec} {
    set kinds [dict create]
    foreach state [dict get $spec leakage] {
        dict set kinds [liberty::when $state] leakage
    }
    foreach state [dict get $spec overlap] {
        dict set kinds [liberty::when $state] overlap
    }
    set values [dict create]
    foreach corner $corners {
        set group [datasheets::liberty_cell $libraries $corner $cell]
        foreach leakage [second::children $group leakage_power] {
            set when [second::attribute $leakage when]
            if {![dict exists $kinds $when]} {
                error "$cell: Liberty leakage state $when is neither a leakage nor an overlap state of the arc list"
            }
            dict set values $when $corner [datasheets::number $leakage value]
        }
        dict set values cell $corner [datasheets::number $group cell_leakage_power]
    }
    set rows {}
    set overlap_rows {}
    dict for {when kind} $kinds {
        set row [list "`$when`"]
        foreach corner $corners {
            if {![dict exists $values $when $corner]} {
                error "$cell has no leakage of $when in [dict get $sources liberty $corner]"
            }
            set value [dict get $values $when $corner]
            lappend row [expr {$kind eq "leakage" ? [format %.1f $value] : [format %.2f [expr {$value * 1e-6}]]}]
        }
        if {$kind eq "leakage"} {lappend rows $row} else {lappend overlap_rows $row}
    }
    lappend rows [list "Mean (`cell_leakage_power`)" {*}[lmap corner $corners {format %.1f [dict get $values cell $corner]}]]

    set text "## Leakage\n\n"
    append text [datasheets::table [list State {*}[lmap corner $corners {string cat "$corner (pW)"}]] $rows]
    append text "\n\nPower from every source at the DC operating point of each state, the input drivers included.\n"
    if {[llength $overlap_rows]} {
        append text "\nLiberty lists the precharge states that draw overlap current as well, each at the worst state that holds it:\n\n"
        append text [datasheets::table [list State {*}[lmap corner $corners {string cat "$corner (uW)"}]] $overlap_rows]
        append text \n
    }
    return $text
}

# Overlap current of each listed state from the characteriser's tables, and the greatest
proc datasheets::overlap_section {sources corners cell spec} {
    set states [dict get $spec overlap]
    if {[llength $states] == 0} {
        return "## Overlap current\n\nThe arc list of $cell names no overlap state: no precharge state draws current from one input rail into another.\n"
    }
    set rows {}
    set greatest {}
    set tables [dict create]
    foreach corner $corners {
        set path [string map [list @cell $cell @corner $corner] [dict get $sources overlap]]
        set table [char::read_overlap $path]
        if {[dict get $table cell] ne $cell || [dict get $table corner] ne $corner} {
            error "$path holds [dict get $table cell] at [dict get $table corner], not $cell at $corner"
        }
        dict set tables $corner $table
        dict set paths $corner $path
    }
    foreach state $states {
        set row [list "`[liberty::when $state]`"]
        foreach corner $corners {
            set table [dict get $tables $corner]
            if {![dict exists $table overlap $state]} {
                error "[dict get $paths $corner] has no overlap state $state"
            }
            lassign [dict get $table overlap $state] current power
            lappend row [format %.1f [expr {$current * 1e6}]] [format %.4f $power]
            dict lappend currents $corner [list $state $current]
        }
        lappend rows $row
    }
    set header [list State]
    foreach corner $corners {
        lappend header "$corner (uA)" "$corner (fJ/ps)"
    }
    set text "## Overlap current\n\n[datasheets::table $header $rows]\n\n"
    set sentences {}
    foreach corner $corners {
        lassign [datasheets::greatest [dict get $currents $corner]] state current
        lappend sentences "[format %.1f [expr {$current * 1e6}]] uA at $corner (`[liberty::when $state]`)"
    }
    append text "The greatest is [join $sentences { and }]. "
    append text "Current that the high input rails drive into the cell at the DC operating point of each overlap state of the arc list, and the power from every source, from the characteriser's tables ([datasheets::relative [dict get $sources root] [string map [list @cell $cell @corner CORNER] [dict get $sources overlap]]]).\n"
    return $text
}

# Width bench: the cell's transistor widths, equal at every corner
proc datasheets::width_section {logs corners cell} {
    set fields {
        nmos_um {NMOS width (um)} %.2f
        pmos_um {PMOS width (um)} %.2f
        total_um {Total width (um)} %.2f
        nmos_count {NMOS devices} %d
        pmos_count {PMOS devices} %d
        sized_nmos_count {NMOS fingers in the sizing script} %d
        sized_pmos_count {PMOS fingers in the sizing script} %d
        error_pct {Largest difference from the sizing script (%)} %.2f
    }
    set rows {}
    foreach {field label format} $fields {
        set values [lmap corner $corners {datasheets::figure $logs width $corner ${cell}_$field}]
        if {[llength [lsort -unique -real $values]] != 1} {
            error "the width bench printed ${cell}_$field as [join $values { and }] at [join $corners { and }]"
        }
        lappend rows [list $label [format $format [lindex $values 0]]]
    }
    set text "## Transistor width\n\n[datasheets::table {Figure Value} $rows]\n\n"
    append text "From the extracted netlist, a device of several fingers counted once a finger, by the width bench ([dict get $logs width path [lindex $corners 0]]). The figures are the same at every corner.\n"
    return $text
}

# Delay bench: the cell beside its kit cells
proc datasheets::delay_section {logs corners cell entry} {
    set delay [dict get $entry delay]
    if {[dict size $delay] == 0} {
        return "## Delay\n\nThe delay bench runs $cell as the first stage of every chain figure of the gates (CMP falling into their CLKB) and prints no figure of its own. Its clock and input arcs are under Timing arcs.\n"
    }
    set short [dict get $entry short]
    set kit [dict get $entry kit]
    foreach corner $corners {
        foreach name {slew_ps load_ff} {
            dict set point $name $corner [datasheets::figure $logs delay $corner $name]
        }
    }
    set rows {}
    foreach output [dict get $delay outputs] {
        set edge [expr {[string index $output end] eq "h" ? "rise" : "fall"}]
        foreach start [dict get $delay starts] {
            set label [expr {$start eq "clkb" ? "CLKB to [string toupper $output]" : "Pair [string toupper $start] through a CMPG to [string toupper $output]"}]
            set row [list $label]
            foreach corner $corners {
                lappend row [format %.2f [datasheets::figure $logs delay $corner ${short}_${start}_${output}_ps]]
            }
            lassign [datasheets::kit_delay $logs $corners $kit $start $edge] kit_label kit_values
            lappend rows [list {*}$row $kit_label {*}$kit_values]
        }
    }
    set header [list Path {*}[lmap corner $corners {string cat "$corner (ps)"}] \
        "Kit path" {*}[lmap corner $corners {string cat "$corner (ps)"}]]
    set text "## Delay\n\n[datasheets::table $header $rows]\n\n"
    set corner [lindex $corners 0]
    append text "Inputs are ramps of [format %g [dict get $point slew_ps $corner]] ps from 20% to 80% and every output carries [format %g [dict get $point load_ff $corner]] fF, delays from 50% to 50% of VDD, each the slowest of its clock-arc states. "
    append text "A pair through a CMPG starts at the rising rail of the pair that resolves last, whose sdl_cmpg_1 then clocks the gate. "
    if {[llength [dict get $kit inputs]]} {
        append text "Beside CLKB stands the slower of the kit cell's inputs for the same edge of X, and beside a pair the kit cell's input of that name. "
    } else {
        append text "Beside each path stands the kit chain from the generate of bit 0 to the carry out of bit 3, for the same edge. "
    }
    append text "From the delay bench ([dict get $logs delay path $corner] and the other corners' logs).\n"
    return $text
}

# Kit figure beside an SDL delay: the input of the same name, or the slowest input for CLKB
proc datasheets::kit_delay {logs corners kit start edge} {
    set prefix [dict get $kit delay]
    set inputs [dict get $kit inputs]
    set count [dict get $kit count]
    set cell [dict get $kit cell]
    if {[llength $inputs] == 0} {
        set label "$count × $cell, carry out [expr {$edge eq "rise" ? "rising" : "falling"}]"
        return [list $label [lmap corner $corners {format %.2f [datasheets::figure $logs delay $corner ${prefix}_${edge}_ps]}]]
    }
    set edge_name [expr {$edge eq "rise" ? "rising" : "falling"}]
    if {$start ne "clkb"} {
        return [list "$cell [string toupper $start] to X $edge_name" \
            [lmap corner $corners {format %.2f [datasheets::figure $logs delay $corner ${prefix}_${start}_${edge}_ps]}]]
    }
    set values {}
    set labels {}
    foreach corner $corners {
        set pairs [lmap input $inputs {list $input [datasheets::figure $logs delay $corner ${prefix}_${input}_${edge}_ps]}]
        lassign [datasheets::greatest $pairs] input value
        lappend values [format %.2f $value]
        lappend labels [string toupper $input]
    }
    set labels [lsort -unique $labels]
    return [list "$cell [join $labels {, }] to X $edge_name, the slower input" $values]
}

# Energy bench: the cell's split beside its kit cells
proc datasheets::energy_section {logs corners cell entry spec} {
    variable energy_parts
    set short [dict get $entry short]
    set kit [dict get $entry kit]
    set overlap [expr {[llength [dict get $spec overlap]] > 0}]
    set rows {}
    foreach {part label} $energy_parts {
        if {[string match overlap* $part] && !$overlap} continue
        set row [list $label]
        foreach corner $corners {
            lappend row [format %.4g [datasheets::figure $logs energy $corner ${short}_$part]]
        }
        if {[dict size $kit]} {
            foreach corner $corners {
                if {$part in {input_fj internal_fj total_fj load_fj}} {
                    lappend row [format %.4g [datasheets::figure $logs energy $corner [dict get $kit energy]_$part]]
                } else {
                    lappend row none
                }
            }
        }
        lappend rows $row
    }
    set header [list Part {*}$corners]
    if {[dict size $kit]} {
        set name [expr {[dict get $kit count] > 1 ? "[dict get $kit count] × [dict get $kit cell]" : [dict get $kit cell]}]
        lappend header {*}[lmap corner $corners {string cat "$name, $corner"}]
    }
    set text "## Energy per cycle\n\n[datasheets::table $header $rows]\n\n"
    append text "Energy a cycle over every legal evaluation in turn, with 3 fF on each output and 50 ps edges. "
    append text "The total holds the input, internal and clock parts. "
    if {$overlap} {
        append text "The overlap part is the share of the input part that flows between the input rails before CLKB falls, over the open window from the first pair that opens a path. "
    } else {
        append text "The arc list names no overlap state, so the cell has no overlap part. "
    }
    if {[dict size $kit]} {
        append text "The kit cells run the same vectors on single-rail inputs and have no clock and no overlap part. "
    } else {
        append text "No kit cell stands beside it, because a static design has no completion signal to generate. "
    }
    append text "From the energy bench ([dict get $logs energy path [lindex $corners 0]] and the other corners' logs).\n"
    return $text
}

# Precharge bench: level of the equalised nodes through precharge
proc datasheets::precharge_section {logs corners cell entry} {
    if {![dict get $entry precharge]} {
        return "## Precharge\n\n$cell has no equalised node pair, so the precharge bench does not run it.\n"
    }
    if {[dict exists $logs precharge absent]} {
        return "## Precharge\n\nThe run holds no precharge bench, and its figures are not on this page. signoff/pending lists it as plan:bench:precharge: [dict get $logs precharge absent].\n"
    }

    # marks from the least figures, each needing its greatest
    set marks {}
    foreach corner $corners {
        foreach name [dict keys [dict get $logs precharge $corner]] {
            if {[regexp "^${cell}_least_(\\d+(?:p\\d+)?)ns\$" $name -> mark] && $mark ni $marks} {
                lappend marks $mark
            }
        }
    }
    if {[llength $marks] == 0} {
        error "the precharge bench printed no ${cell}_least_* figure"
    }
    set marks [lmap pair [lsort -real -index 0 [lmap mark $marks {list [string map {p .} $mark] $mark}]] {lindex $pair 1}]

    set rows {}
    set row [list "Level furthest from VDD/2 (of VDD)"]
    foreach corner $corners {
        lappend row [format %.3f [datasheets::figure $logs precharge $corner $cell]]
    }
    lappend rows $row
    foreach mark $marks {
        set row [list "Least and greatest level, [string map {p .} $mark] ns after CLKB rises (of VDD)"]
        foreach corner $corners {
            set least [datasheets::figure $logs precharge $corner ${cell}_least_${mark}ns]
            set greatest [datasheets::figure $logs precharge $corner ${cell}_greatest_${mark}ns]
            if {$least > $greatest} {
                error "the precharge bench printed a least level $least above the greatest $greatest at $mark ns, $corner"
            }
            lappend row "[format %.3f $least] to [format %.3f $greatest]"
        }
        lappend rows $row
    }
    set row [list "Slowest pair to come within 10 mV (ps)"]
    foreach corner $corners {
        lappend row [format %.0f [datasheets::figure $logs precharge $corner ${cell}_slowest_settle_ps]]
    }
    lappend rows $row
    set text "## Precharge\n\n[datasheets::table [list Figure {*}$corners] $rows]\n\n"
    append text "Levels of the equalised internal nodes after CLKB rises, over every node, pair and evaluate vector that the bench runs. The first row is the figure of the signoff row precharge_$cell, taken 2 ns after CLKB rises, which the SDL paper puts at about VDD/2. "
    append text "From the precharge bench ([dict get $logs precharge path [lindex $corners 0]] and the other corners' logs).\n"
    return $text
}

# Unit of every [[spec]] row of the signoff configuration and its limits: dict name -> unit
proc datasheets::spec_units {paths} {
    set units [dict create]
    foreach path $paths {
        set inside 0
        foreach line [split [views::slurp $path {signoff configuration}] \n] {
            set line [string trim $line]
            if {[string index $line 0] eq "\["} {
                set inside [expr {$line eq {[[spec]]}}]
                set name ""
                continue
            }
            if {!$inside} continue
            if {[regexp {^name\s*=\s*"([^"]*)"} $line -> name]} {
                dict set units $name ""
            } elseif {[regexp {^unit\s*=\s*"([^"]*)"} $line -> unit]} {
                if {$name eq ""} {error "$path: a unit comes before the name of its \[\[spec\]\] row"}
                dict set units $name $unit
            }
        }
    }
    return $units
}

# Rows of the run's report that name the cell or its short name
proc datasheets::rows_section {report units cell entry} {
    set short [dict get $entry short]
    set rows {}
    dict for {row entry} [dict get $report rows] {
        lassign $entry value corner
        if {[string match *_$cell $row] || [string match *_${short}_* $row] || [string match *_$short $row]} {
            if {![dict exists $units $row]} {
                error "spec row $row of the run is in no signoff configuration"
            }
            lappend rows [list $row [format %.4g $value] [expr {[dict get $units $row] eq "" ? "none" : [dict get $units $row]}] $corner]
        }
    }
    if {[llength $rows] == 0} {
        return "## Signoff rows\n\nNo spec row of the run names $cell.\n"
    }
    set text "## Signoff rows\n\n[datasheets::table {Row Value Unit Corner} [lsort -index 0 $rows]]\n\n"
    append text "The value that the run's report.json keeps for each spec row that names $cell or its kit counterpart. For a row with a limit it is the worst over the corners, and a stretch row without a limit keeps the figure of the corner named.\n"
    return $text
}

# Rows of the pending list whose key names the cell
proc datasheets::pending_section {path cell} {
    set rows {}
    foreach line [split [views::slurp $path {pending list}] \n] {
        if {[regexp {^(\S+)\s+(\S.*)$} $line -> key reason] && [string first $cell $key] >= 0} {
            lappend rows [list "`$key`" $reason]
        }
    }
    if {[llength $rows] == 0} {
        return "## Open items\n\nsignoff/pending lists nothing for $cell.\n"
    }
    return "## Open items\n\n[datasheets::table {Key Reason} $rows]\n\nRows of signoff/pending whose key names $cell, as they stand when the page is written.\n"
}

# The whole page of one cell
proc datasheets::page {sources cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "no datasheet entry for $cell"
    }
    set entry [dict get $cells $cell]
    set corners [dict get $sources corners]
    set report [dict get $sources report]
    set record [dict get $sources record]
    set logs [dict get $sources logs]
    set libraries [dict get $sources libraries]
    set gds [datasheets::relative [dict get $sources root] [string map [list @cell $cell] [dict get $sources gds]]]
    set spec [char::read_arcs [string map [list @cell $cell] [dict get $sources arcs]]]
    datasheets::liberty_cell $libraries [lindex $corners 0] $cell

    set text "<!-- Generated by scripts/datasheets.tcl from the signoff run in [dict get $sources run_name], Liberty and the characteriser's overlap tables; do not edit -->\n"
    append text "# $cell\n\n"
    append text "$cell is a [dict get $entry about].\n\n"
    append text "!\[Layout of $cell\]($cell.png)\n\n"
    append text "The picture is generated by scripts/datasheet_picture.py with KLayout from $gds and shows its drawn layers.\n\n"

    append text "## Run\n\n"
    set rows [list \
        [list Commit "[dict get $record commit]"] \
        [list Command "`[dict get $record command]`"] \
        [list Signoff "version [dict get $report version], verdict [dict get $report verdict]"] \
        [list Liberty [join [lmap corner $corners {string cat [dict get $sources liberty $corner] " (" [dict get $sources liberty_origin $corner] ")"}] {, }]] \
        [list {Kit views} "[file tail [dict get $sources kit_lef]], [join [lmap corner $corners {file tail [dict get $sources kit_liberty $corner]}] {, }]"]]
    append text [datasheets::table {Item Value} $rows]
    append text "\n\nBench figures come from the logs of this run, in its folder's spec/BENCH/CORNER/command.log. The overlap tables come from the characterisation that wrote the Liberty.\n\n"

    append text [datasheets::pin_sections $sources $libraries $corners $cell $spec] \n
    append text [datasheets::size_section $sources $libraries $corners $cell $entry] \n
    append text [datasheets::width_section $logs $corners $cell] \n
    append text [datasheets::delay_section $logs $corners $cell $entry] \n
    append text [datasheets::arc_section $sources $libraries $corners $cell] \n
    append text [datasheets::energy_section $logs $corners $cell $entry $spec] \n
    append text [datasheets::precharge_section $logs $corners $cell $entry] \n
    append text [datasheets::overlap_section $sources $corners $cell $spec] \n
    append text [datasheets::leakage_section $sources $libraries $corners $cell $spec] \n
    append text [datasheets::constraint_section $sources $libraries $corners $cell $spec] \n
    append text [datasheets::rows_section $report [datasheets::spec_units [dict get $sources configs]] $cell $entry] \n
    append text [datasheets::pending_section [dict get $sources pending] $cell]
    return $text
}

# Everything the pages read, checked against the run
proc datasheets::sources {root run {overrides {}}} {
    set kit_root $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
    set sources [dict create root $root run $run \
        pending $root/signoff/pending limits $root/signoff/sdl.limits.toml \
        configs [list $root/signoff/sdl.toml $root/signoff/sdl.limits.toml] \
        site_lef $root/tech/site.lef cell_lef $root/cells/@cell/@cell.lef arcs $root/cells/@cell/@cell.arcs \
        gds $root/build/gds/@cell.gds overlap $root/build/char/@cell/@corner/overlap.tcl \
        liberty_pattern $root/lib/sdl_@corner.lib kit_lef $kit_root/lef/sg13g2_stdcell.lef \
        kit_liberty_pattern $kit_root/lib/sg13g2_stdcell_@corner.lib]
    set sources [dict merge $sources $overrides]

    set corners [dict keys [char::corners [dict get $sources limits]]]
    dict set sources corners $corners
    dict set sources run_name [datasheets::relative $root $run]
    dict set sources report [datasheets::read_report $run/report.json]
    dict set sources record [datasheets::read_record $run/run.txt]
    dict set sources logs [datasheets::read_logs $sources $corners]
    foreach corner $corners {
        set path [string map [list @corner $corner] [dict get $sources liberty_pattern]]
        if {[datasheets::same_input [dict get $sources report] $root $path]} {
            dict set sources liberty_origin $corner "read by the run"
        } else {
            datasheets::committed $root [dict get $sources record commit] $path
            dict set sources liberty_origin $corner "not read by the run, as committed at [lindex [dict get $sources record commit] 0]"
        }
        dict set sources liberty $corner [datasheets::relative $root $path]
        dict set sources libraries $corner [datasheets::read_liberty $path [datasheets::relative $root $path]]
        set kit_path [string map [list @corner $corner] [dict get $sources kit_liberty_pattern]]
        dict set sources kit_liberty $corner $kit_path
        dict set sources kit_libraries $corner [datasheets::read_liberty $kit_path]
    }
    return $sources
}

# A path inside the root as the repository names it
proc datasheets::relative {root path} {
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# The picture of one cell, checked against the run's GDS when the run read it
proc datasheets::picture {sources cell png} {
    global env
    set root [dict get $sources root]
    set gds [string map [list @cell $cell] [dict get $sources gds]]
    if {![file readable $gds]} {
        error "missing GDS: $gds"
    }
    datasheets::same_input [dict get $sources report] $root $gds
    if {![info exists env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set; it must name a Python with KLayout's module"
    }
    set lyp $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
    exec $env(PYTHON_EXE) $root/scripts/datasheet_picture.py $gds $cell $lyp $png >@stdout 2>@stderr
}

proc datasheets::main {root run out} {
    variable cells
    set started [clock milliseconds]

    # drop the last pages first, so that a failed run leaves none behind
    foreach cell [dict keys $cells] {
        file delete $out/$cell.md $out/$cell.png
    }
    set sources [datasheets::sources $root [file normalize $run]]
    puts "datasheets: run [dict get $sources record commit], signoff [dict get $sources report version], verdict [dict get $sources report verdict]"

    # every page before any file, then the pictures
    set pages [dict create]
    foreach cell [dict keys $cells] {
        dict set pages $cell [datasheets::page $sources $cell]
    }
    file mkdir $out
    dict for {cell text} $pages {
        datasheets::picture $sources $cell $out/$cell.png
    }
    dict for {cell text} $pages {
        set file [open $out/$cell.md w]
        puts -nonewline $file $text
        close $file
        puts "datasheets: wrote $out/$cell.md"
    }
    puts [format "datasheets: %d pages in %.1f s" [dict size $cells] [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 2} {
        puts stderr "usage: tclsh scripts/datasheets.tcl \[RUN_FOLDER \[OUT_FOLDER\]\]"
        exit 2
    }
    set run [expr {[llength $argv] > 0 ? [lindex $argv 0] : "$root/build/signoff/sdl"}]
    set out [expr {[llength $argv] > 1 ? [lindex $argv 1] : "$root/build/datasheets"}]
    if {[catch {datasheets::main $root $run $out} message]} {
        puts stderr "datasheets: $message"
        exit 1
    }
}
