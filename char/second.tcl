# Second methods for energy, overlap current and pin capacitance
# usage: tclsh char/second.tcl FOLDER
set root [file normalize [file dirname [info script]]/..]
source $root/char/characterise.tcl

namespace eval second {
    variable corner typ_1p20V_25C

    # each comparison passes within this factor either way
    variable bounds {energy 1.05 overlap 1.02 capacitance 1.3}

    # the second grid point of each table (clock arcs: 50 ps and 3 fF, input arcs: 100 ps and 8 fF)
    variable point {1 1}

    # energy window after each edge, the characteriser's
    variable window [expr {$char::energy_window * $char::phase}]

    # pin biases of the AC runs, in parts of VDD
    variable ac_steps 8
    variable ac_frequency 100e6
}

# Parse Liberty text into nested groups, each a dict of type, name, attributes and groups
proc second::parse_liberty {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|[^\s(){}:;,"]+|[(){}:;,]} $text]
    set position 0
    lassign [second::statements $tokens position 0] attributes groups
    if {[llength $groups] != 1} {
        error "garbled Liberty: [llength $groups] top-level groups"
    }
    return [lindex $groups 0]
}

# Statements up to the closing brace of a group, or to the end at depth 0
proc second::statements {tokens positionName depth} {
    upvar $positionName position
    set attributes [dict create]
    set groups {}
    set count [llength $tokens]
    while {$position < $count} {
        set word [lindex $tokens $position]
        if {$word eq "\}"} {
            if {$depth == 0} {error "garbled Liberty: a brace closes no group"}
            incr position
            return [list $attributes $groups]
        }
        set next [lindex $tokens [expr {$position + 1}]]
        if {$next eq ":"} {
            if {[lindex $tokens [expr {$position + 3}]] ne ";"} {
                error "garbled Liberty: attribute $word does not end with ;"
            }
            dict set attributes $word [string trim [lindex $tokens [expr {$position + 2}]] \"]
            incr position 4
            continue
        }
        if {$next ne "("} {
            error "garbled Liberty near '$word $next'"
        }

        # arguments, then ; for a complex attribute or a brace for a group
        set arguments {}
        incr position 2
        while {[lindex $tokens $position] ne ")"} {
            if {$position >= $count} {error "garbled Liberty: $word ( is not closed"}
            set token [lindex $tokens $position]
            if {$token ne ","} {lappend arguments [string trim $token \"]}
            incr position
        }
        incr position
        set after [lindex $tokens $position]
        incr position
        if {$after eq ";"} {
            dict set attributes $word $arguments
        } elseif {$after eq "\{"} {
            lassign [second::statements $tokens position [expr {$depth + 1}]] inner children
            lappend groups [dict create type $word name [lindex $arguments 0] attributes $inner groups $children]
        } else {
            error "garbled Liberty: $word (...) is followed by '$after'"
        }
    }
    if {$depth > 0} {
        error "garbled Liberty: a group is not closed"
    }
    return [list $attributes $groups]
}

# Child groups of a type, and of a name unless that is empty
proc second::children {group type {name ""}} {
    lmap child [dict get $group groups] {
        expr {[dict get $child type] eq $type && ($name eq "" || [dict get $child name] eq $name) ? $child : [continue]}
    }
}

# The one child group of a type and name, failing on none
proc second::child {group type name} {
    set found [second::children $group $type $name]
    if {[llength $found] == 0} {
        error "Liberty has no $type ($name) in [dict get $group type] ([dict get $group name])"
    }
    return [lindex $found 0]
}

# An attribute of a group, failing when it is absent
proc second::attribute {group name} {
    if {![dict exists $group attributes $name]} {
        error "Liberty has no $name in [dict get $group type] ([dict get $group name])"
    }
    return [dict get $group attributes $name]
}

# One entry of a table group such as rise_power, by row and column
proc second::entry {table row column} {
    set rows [second::attribute $table values]
    set values [split [lindex $rows $row] ,]
    set value [string trim [lindex $values $column]]
    if {![measure::finite $value]} {
        error "Liberty [dict get $table type] has no number at row $row, column $column"
    }
    return $value
}

# A power table of an output pin for one related pin: rise_power or fall_power
proc second::power {cell output related table} {
    set pin [second::child $cell pin $output]
    foreach group [second::children $pin internal_power] {
        if {[dict exists $group attributes related_pin] && [dict get $group attributes related_pin] eq $related} {
            return [second::child $group $table ""]
        }
    }
    error "Liberty has no internal_power of $output related to $related"
}

# Ratio of ours to theirs and whether it lies within the bound either way
proc second::judge {ours theirs bound} {
    foreach value [list $ours $theirs $bound] {
        if {![measure::finite $value]} {error "garbled number to compare: '$value'"}
    }
    if {$ours <= 0 || $theirs <= 0} {
        error "figures to compare must be positive: $ours and $theirs"
    }
    if {$bound < 1} {
        error "a bound is a factor of at least 1, not $bound"
    }
    set ratio [expr {double($ours) / $theirs}]
    set verdict [expr {$ratio <= $bound && $ratio >= 1.0 / $bound ? "pass" : "fail"}]
    return [list $ratio $verdict]
}

# Deck head: models, corner, netlist and the cell with its supplies
proc second::head {title corner netlist cell ports} {
    global env
    set lines [list "* $title" \
        ".lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".include $netlist" \
        "xdut [join $ports] $cell" \
        "vvdd VDD 0 [dict get $corner vdd]" \
        "vvss VSS 0 0"]
    return $lines
}

# Numbers that a deck echoes as "result NAME VALUE"
proc second::results {log names} {
    set found [dict create]
    foreach name $names {
        if {![regexp -line "^result $name (\\S+)\\s*$" $log -> value] || ![measure::finite $value]} {
            error "no result $name in the ngspice log"
        }
        dict set found $name $value
    }
    return $found
}

# The load on the output that moves, 1 fF on the others
proc second::loads {outputs output load} {
    lmap pin $outputs {
        string cat "c_$pin $pin 0 " [expr {$pin eq $output ? $load * 1e-12 : 1e-15}]
    }
}

# A PWL source through the given times and levels
proc second::pwl {pin pairs} {
    return "v_$pin $pin 0 PWL([join $pairs { }] 20n [lindex $pairs end])"
}

# Measurement of the VDD charge over the window after an edge
proc second::edge_measures {name at} {
    variable window
    return [list \
        "meas tran q_$name integ i(vvdd) from=$at to=[expr {$at + $window}]" \
        "echo \"result q_$name \$&q_$name\""]
}

# An operating point with the VDD power that stands in it, and an output's level
proc second::standing {name output} {
    return [list "op" "let p_$name = -v(vdd)*i(vvdd)" "let v_$name = v($output)" \
        "echo \"result p_$name \$&p_$name\"" "echo \"result v_$name \$&v_$name\"" "destroy all"]
}

# Energy drawn from VDD over the window less the standing power's share
proc second::edge_energy {found name vdd} {
    variable window
    return [expr {-$vdd * [dict get $found q_$name] - [dict get $found p_$name] * $window}]
}

# Clock-arc energies of one output: its own cycle, the VDD charge from ngspice, and
# operating points for the output's level in each state
proc second::clock_energy {folder corner netlist ports cell clock precharge state outputs output slew load} {
    variable window
    set vdd [dict get $corner vdd]
    set ramp [char::ramp [expr {$slew * 1e-9}]]
    set p [expr {$precharge * $vdd}]
    set e [expr {(1 - $precharge) * $vdd}]

    # one cycle to set the cell up, then the measured evaluate and precharge edges
    set edges {1e-9 3e-9 5e-9 7e-9}
    set pairs [list 0 $p]
    foreach at $edges from [list $p $e $p $e] to [list $e $p $e $p] {
        lappend pairs $at $from [expr {$at + $ramp}] $to
    }
    set lines [second::head "$cell $output clock energy, second method" $corner $netlist $cell $ports]
    lappend lines [second::pwl $clock $pairs]
    foreach {pin level} $state {
        lappend lines "v_$pin $pin 0 [expr {$level * $vdd}]"
    }
    lappend lines {*}[second::loads $outputs $output $load]
    lappend lines ".option noinit klu method=gear reltol=1e-5"
    lappend lines ".control"
    lappend lines "tran 1p 9n 0 5p"
    foreach name {eval pre} at [lrange $edges 2 3] {
        lappend lines {*}[second::edge_measures $name $at]
    }
    lappend lines "destroy all"

    # the evaluate and precharge states: standing VDD power and the output's level
    foreach name {eval pre} level [list $e $p] {
        lappend lines "alter v_$clock dc=$level"
        lappend lines {*}[second::standing $name $output]
    }
    lappend lines "quit" ".endc" ".end"
    set log [spice::run $folder [join $lines \n]\n]
    set found [second::results $log {q_eval p_eval v_eval q_pre p_pre v_pre}]

    # the output rises at the edge into the state where it is high
    set energies [dict create]
    foreach name {eval pre} other {pre eval} {
        set energy [second::edge_energy $found $name $vdd]
        set rises [expr {[dict get $found v_$name] > $vdd / 2 && [dict get $found v_$other] < $vdd / 2}]
        if {$rises} {
            set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
            dict set energies rise $energy
        } else {
            dict set energies fall $energy
        }
    }
    if {[dict size $energies] != 2} {
        error "$output does not move both ways over the clock cycle"
    }
    return $energies
}

# Input-arc energy: the clock evaluates, then the input rises
proc second::input_energy {folder corner netlist ports cell clock precharge state outputs input output slew load} {
    variable window
    set vdd [dict get $corner vdd]
    set ramp [char::ramp [expr {$slew * 1e-9}]]
    set p [expr {$precharge * $vdd}]
    set e [expr {(1 - $precharge) * $vdd}]
    set edge 3e-9

    set lines [second::head "$cell $input to $output energy, second method" $corner $netlist $cell $ports]
    lappend lines [second::pwl $clock [list 0 $p 1e-9 $p 1.05e-9 $e]]
    lappend lines [second::pwl $input [list 0 0 $edge 0 [expr {$edge + $ramp}] $vdd]]
    foreach {pin level} $state {
        lappend lines "v_$pin $pin 0 [expr {$level * $vdd}]"
    }
    lappend lines {*}[second::loads $outputs $output $load]
    lappend lines ".option noinit klu method=gear reltol=1e-5"
    lappend lines ".control"
    lappend lines "tran 1p 5n 0 5p"
    lappend lines {*}[second::edge_measures input $edge]
    lappend lines "meas tran before find v($output) at=[expr {$edge - 0.1e-9}]"
    lappend lines "meas tran after find v($output) at=[expr {$edge + $window}]"
    lappend lines "echo \"result before \$&before\""
    lappend lines "echo \"result after \$&after\""
    lappend lines "destroy all"
    lappend lines "alter v_$clock dc=$e"
    lappend lines "alter v_$input dc=$vdd"
    lappend lines {*}[second::standing input $output]
    lappend lines "quit" ".endc" ".end"
    set log [spice::run $folder [join $lines \n]\n]
    set found [second::results $log {q_input p_input before after}]

    set energy [second::edge_energy $found input $vdd]
    set rises [expr {[dict get $found before] < $vdd / 2 && [dict get $found after] > $vdd / 2}]
    if {$rises} {
        set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
    }
    return [list [expr {$rises ? "rise" : "fall"}] $energy]
}

# Overlap current: the high pins of the state rise during precharge, and the current
# that they drive in is averaged 2 ns later
proc second::overlap_current {folder corner netlist ports cell clock state} {
    set vdd [dict get $corner vdd]
    set lines [second::head "$cell overlap current, second method" $corner $netlist $cell $ports]
    set high {}
    foreach {pin level} $state {
        if {$pin eq $clock} {
            lappend lines "v_$pin $pin 0 [expr {$level * $vdd}]"
        } elseif {$level} {
            lappend lines [second::pwl $pin [list 0 0 1e-9 0 1.05e-9 $vdd]]
            lappend high $pin
        } else {
            lappend lines "v_$pin $pin 0 0"
        }
    }
    if {[llength $high] == 0} {
        error "overlap state '$state' holds no input high"
    }
    lappend lines ".option noinit klu method=gear reltol=1e-5"
    lappend lines ".control"
    lappend lines "tran 1p 4n 0 5p"
    lappend lines "let drive = -([join [lmap pin $high {string cat "i(v_$pin)"}] +])"
    lappend lines "meas tran current avg drive from=3n to=4n"
    lappend lines "echo \"result current \$&current\""
    lappend lines "quit" ".endc" ".end"
    set log [spice::run $folder [join $lines \n]\n]
    return [dict get [second::results $log current] current]
}

# Small-signal capacitance of a pin, averaged over its bias from 0 to VDD
proc second::ac_capacitance {folder corner netlist ports cell state pin} {
    variable ac_steps
    variable ac_frequency
    set vdd [dict get $corner vdd]
    set lines [second::head "$cell $pin AC capacitance, second method" $corner $netlist $cell $ports]
    foreach {other level} $state {
        lappend lines "v_$other $other 0 [expr {$level * $vdd}]"
    }
    lappend lines "v_$pin $pin 0 dc 0 ac 1"
    lappend lines ".control"
    for {set step 0} {$step <= $ac_steps} {incr step} {
        lappend lines "alter v_$pin dc=[expr {$vdd * $step / $ac_steps}]"
        lappend lines "ac lin 1 $ac_frequency $ac_frequency"
        lappend lines "let c$step = -imag(i(v_$pin))/(2*pi*$ac_frequency)"
        lappend lines "echo \"result c$step \$&c$step\""
        lappend lines "destroy all"
    }
    lappend lines "quit" ".endc" ".end"
    set log [spice::run $folder [join $lines \n]\n]
    set found [second::results $log [lmap step [second::range $ac_steps] {string cat c$step}]]

    # trapezoid over the bias steps
    set sum 0.0
    for {set step 0} {$step <= $ac_steps} {incr step} {
        set weight [expr {$step == 0 || $step == $ac_steps ? 0.5 : 1.0}]
        set sum [expr {$sum + $weight * [dict get $found c$step]}]
    }
    return [expr {$sum / $ac_steps}]
}

# Integers from 0 to n
proc second::range {n} {
    set list {}
    for {set i 0} {$i <= $n} {incr i} {lappend list $i}
    return $list
}

# Every comparison: a list of {name ours theirs bound_kind} rows
proc second::compare_all {root folder} {
    variable corner
    variable bounds
    variable point
    set corners [char::corners $root/signoff/sdl.limits.toml]
    set limits [dict get $corners $corner]
    set library [second::parse_liberty [views::slurp $root/build/lib/sdl_$corner.lib Liberty]]
    lassign $point row column
    set rows {}

    # clock arc of sdl_and2_1: QH rises as CLKB falls, and falls as CLKB rises
    set cell sdl_and2_1
    set netlist [file normalize $root/build/extracted/$cell.spice]
    set ports [char::netlist_ports $netlist $cell]
    set spec [char::read_arcs $root/cells/$cell/$cell.arcs]
    set lib_cell [second::child $library cell $cell]
    set state [lindex [dict get $spec clock_arcs QH] 0]
    set slew [lindex $char::clock_slews $row]
    set load [lindex $char::clock_loads $column]
    puts "second: $cell QH clock energy at slew $slew ns, load $load pF"
    set energies [second::clock_energy $folder/clock $limits $netlist $ports $cell [dict get $spec clock] [dict get $spec precharge] \
        $state [dict get $spec outputs] QH $slew $load]
    foreach dir {rise fall} {
        set table [second::power $lib_cell QH [dict get $spec clock] ${dir}_power]
        lappend rows [list "$cell QH ${dir}_power from CLKB (pJ)" [second::entry $table $row $column] [expr {[dict get $energies $dir] * 1e12}] energy]
    }

    # overlap current of the first listed overlap state
    set state [lindex [dict get $spec overlap] 0]
    set table [char::read_overlap $root/build/char/$cell/$corner/overlap.tcl]
    if {![dict exists $table overlap $state]} {
        error "the overlap table of $cell has no state '$state'"
    }
    puts "second: $cell overlap current with $state"
    set current [second::overlap_current $folder/overlap $limits $netlist $ports $cell [dict get $spec clock] $state]
    lappend rows [list "$cell overlap current (uA) with $state" [expr {[lindex [dict get $table overlap $state] 0] * 1e6}] [expr {$current * 1e6}] overlap]

    # AC capacitance of AL, the pin that draws DC current while it is high
    set state [dict get $spec capacitance AL]
    puts "second: $cell AL small-signal capacitance with $state"
    set cap [second::ac_capacitance $folder/ac $limits $netlist $ports $cell [dict remove $state AL] AL]
    set pin [second::child $lib_cell pin AL]
    lappend rows [list "$cell AL capacitance (pF)" [second::attribute $pin capacitance] [expr {$cap * 1e12}] capacitance]

    # input arc of sdl_cmpg_1: QH rising during evaluation discharges CMP
    set cell sdl_cmpg_1
    set netlist [file normalize $root/build/extracted/$cell.spice]
    set ports [char::netlist_ports $netlist $cell]
    set spec [char::read_arcs $root/cells/$cell/$cell.arcs]
    set lib_cell [second::child $library cell $cell]
    set state [lindex [dict get $spec input_arcs {QH CMP}] 0]
    set slew [lindex $char::input_slews $row]
    set load [lindex $char::input_loads $column]
    puts "second: $cell QH to CMP energy at slew $slew ns, load $load pF"
    lassign [second::input_energy $folder/input $limits $netlist $ports $cell [dict get $spec clock] [dict get $spec precharge] \
        $state [dict get $spec outputs] QH CMP $slew $load] dir energy
    set table [second::power $lib_cell CMP QH ${dir}_power]
    lappend rows [list "$cell CMP ${dir}_power from QH (pJ)" [second::entry $table $row $column] [expr {$energy * 1e12}] energy]

    return [lmap row $rows {
        lassign $row name ours theirs kind
        set bound [dict get $bounds $kind]
        lassign [second::judge $ours $theirs $bound] ratio verdict
        list $name $ours $theirs $ratio $bound $verdict
    }]
}

# Print the comparison and write it for the reports; fails when any row fails
proc second::report {folder rows} {
    set failed 0
    set lines [list "# Generated by char/second.tcl: characteriser against a second method at $second::corner"]
    foreach row $rows {
        lassign $row name ours theirs ratio bound verdict
        puts [format "%-4s %-62s ours %-10.5g second %-10.5g ratio %.4f (within %.3g)" $verdict $name $ours $theirs $ratio $bound]
        lappend lines [list $name $ours $theirs $ratio $bound $verdict]
        if {$verdict ne "pass"} {incr failed}
    }
    file mkdir $folder
    set out [open $folder/compare.tcl w]
    puts $out [join $lines \n]
    close $out
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh char/second.tcl FOLDER"
        exit 2
    }
    set folder [file normalize [lindex $argv 0]]
    if {[catch {second::compare_all $root $folder} rows]} {
        puts stderr "second: $rows"
        exit 1
    }
    set failed [second::report $folder $rows]
    if {$failed} {
        puts "second: $failed of [llength $rows] comparisons fail"
        exit 1
    }
    puts "second: all [llength $rows] comparisons pass"
}
