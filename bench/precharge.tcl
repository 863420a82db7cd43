# Precharge level bench of the SDL cells
# usage: tclsh bench/precharge.tcl, run by signoff at each corner
set root [file normalize [file dirname [info script]]/..]
source $root/char/setup.tcl
source $root/char/measure.tcl
source $root/scripts/spice.tcl
source $root/scripts/balance.tcl

namespace eval precharge {
    variable cells {sdl_and2_1 sdl_xor2_1 sdl_mcc4_1}

    # Cells that signoff does not extract are read from the Makefile's extraction
    variable outside {sdl_mcc4_1 build/extracted/sdl_mcc4_1.spice}

    # Legal expression of each cell
    variable legal_files {sdl_and2_1 signoff/sdl.toml sdl_xor2_1 signoff/sdl.toml sdl_mcc4_1 signoff/sdl_mcc4_1.toml}

    # The carry cell runs its 81 legal vectors with the carry-in low, to keep the bench
    # near 90 s a corner. The carry-in reaches only n1, as the generate rails of bit 0 do.
    variable subsets {sdl_mcc4_1 {C0L 1}}

    # Cycle of each vector, in ns from its start: the inputs rise, CLKB falls, and CLKB
    # rises with the inputs falling on the same edge, as a chain's driver empties them
    variable edge 0.05
    variable inputs_rise 0.1
    variable evaluate_edge 0.3
    variable precharge_edge 1.3
    variable cycle 6.5
    variable max_step 0.01

    # Marks after CLKB's 50% rise, in ns; the figure is taken at the characteriser's phase
    variable marks {0.5 1 2 5}
    variable figure_mark 2
    variable band 0.01
    variable load 3e-15

    # Second method at typical, on the first vector of one cell. Its inputs go empty this
    # long before CLKB rises, so that the pair shares charge only within itself. The bound,
    # in fractions of VDD, catches the capacitor on the node left high (about 0.49).
    variable known_cell sdl_and2_1
    variable known_empty 0.2
    variable known_bound 0.08

    # The settling time by ngspice's own measure at one point, within this much, in s
    variable settle_check_bound 1e-12
}

# Ports of one subcircuit and its device lines, continuations joined
proc precharge::subckt {path cell} {
    set text [views::slurp $path {extracted netlist}]
    regsub -all {\n\+} $text { } text
    set inside 0
    set ports {}
    set devices {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {[string equal -nocase [lindex $words 1] $cell]} {
                if {$ports ne ""} {error "$path defines $cell twice"}
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$head eq ".ends"} {
            if {$inside} {return [dict create ports $ports devices $devices]}
            continue
        }
        if {$inside && [string match {[xm]*} $head]} {
            lappend devices $words
        }
    }
    if {$inside} {error "$path: subcircuit $cell has no .ends"}
    error "$path: no subcircuit $cell"
}

# Equalised pairs: the two inner nets of each device whose gate is the clock
proc precharge::pairs {subckt clock} {
    set ports [string tolower [dict get $subckt ports]]
    set pairs {}
    foreach words [dict get $subckt devices] {
        if {[llength $words] < 5} {
            error "garbled device line: [join $words]"
        }
        lassign $words name drain gate source
        if {![string equal -nocase $gate $clock]} continue
        if {[string tolower $drain] in $ports || [string tolower $source] in $ports} continue
        set pair [lsort [list $drain $source]]
        if {[lindex $pair 0] eq [lindex $pair 1]} {
            error "equaliser $name joins [lindex $pair 0] to itself"
        }
        if {$pair in $pairs} {
            error "two equalisers join [join $pair { and }]"
        }
        lappend pairs $pair
    }
    if {[llength $pairs] == 0} {
        error "no equalised pair: no device gated by $clock joins two inner nets"
    }
    return [lsort -index 0 $pairs]
}

# Legal expression of a cell from a signoff configuration
proc precharge::legal {path cell} {
    set text [views::slurp $path {signoff configuration}]

    # split into tables at each line that opens one
    set tables {}
    set table ""
    foreach line [split $text \n] {
        if {[regexp {^\s*\[} $line]} {
            lappend tables $table
            set table ""
        }
        append table $line \n
    }
    lappend tables $table

    set found {}
    foreach table $tables {
        if {![regexp {^\s*\[\[cell\]\]} $table]} continue
        if {![regexp -line {^\s*name\s*=\s*"([^"]*)"} $table -> name] || $name ne $cell} continue
        if {![regexp -line {^\s*legal\s*=\s*"([^"]*)"} $table -> expression]} {
            error "$path: cell $cell has no legal expression"
        }
        lappend found $expression
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] cell entries named $cell, not one"
    }
    return [lindex $found 0]
}

# Whether a state satisfies a legal expression; every name in it must be a pin of the state
proc precharge::holds {expression state} {
    if {[regexp {[^A-Za-z0-9_ ()!&|^]} $expression bad]} {
        error "legal expression holds '$bad': $expression"
    }
    set tcl ""
    foreach token [regexp -all -inline {[A-Za-z_]\w*|[^A-Za-z_]} $expression] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $state $token]} {
                error "legal expression names $token, which the state lacks"
            }
            append tcl [dict get $state $token]
        } else {
            append tcl $token
        }
    }
    if {[catch {expr $tcl} value]} {
        error "garbled legal expression: $expression"
    }
    return $value
}

# Every resolved state of the pairs that the legal expression allows with the clock
# evaluating; the first pair is the most significant
proc precharge::vectors {pairs clock expression} {
    set count [llength $pairs]
    set vectors {}
    for {set index 0} {$index < (1 << $count)} {incr index} {
        set state [dict create $clock 0]
        set position 0
        foreach pair $pairs {
            set high [expr {($index >> ($count - 1 - $position)) & 1}]
            dict set state [lindex $pair 0] $high
            dict set state [lindex $pair 1] [expr {1 - $high}]
            incr position
        }
        if {[precharge::holds $expression $state]} {
            lappend vectors [dict remove $state $clock]
        }
    }
    if {[llength $vectors] == 0} {
        error "no legal evaluation of [llength $pairs] pairs"
    }
    return $vectors
}

# Vectors that hold every level of a subset
proc precharge::subset {vectors levels} {
    set kept {}
    foreach vector $vectors {
        set keep 1
        dict for {pin level} $levels {
            if {![dict exists $vector $pin]} {error "subset names $pin, which no vector holds"}
            if {[dict get $vector $pin] != $level} {set keep 0}
        }
        if {$keep} {lappend kept $vector}
    }
    if {[llength $kept] == 0} {error "no vector holds the subset $levels"}
    return $kept
}

# Pins that a vector holds high
proc precharge::high_pins {vector} {
    set high {}
    dict for {pin level} $vector {
        if {$level} {lappend high $pin}
    }
    return $high
}

# PWL over the cycles: in each cycle whose entry is 1, a pulse away from the idle level
# from one time to another within the cycle, in ns
proc precharge::pwl {pulses from to idle vdd} {
    variable cycle
    variable edge
    set away [expr {1 - $idle}]
    set points [list 0 [expr {$idle * $vdd}]]
    set index 0
    foreach pulse $pulses {
        if {$pulse} {
            set base [expr {$index * $cycle}]
            foreach {at level} [list $from $idle [expr {$from + $edge}] $away $to $away [expr {$to + $edge}] $idle] {
                lappend points [format %.4fn [expr {$base + $at}]] [expr {$level * $vdd}]
            }
        }
        incr index
    }
    return "PWL([join $points { }])"
}

# Deck of one cell: its vectors one after the other, with the pair nodes written out
proc precharge::deck {cell subckt spec header netlist vdd vectors pairs {extra {}} {fall {}}} {
    variable inputs_rise
    variable evaluate_edge
    variable precharge_edge
    variable cycle
    variable max_step
    variable load
    set clock [dict get $spec clock]
    set inputs [dict get $spec inputs]
    set outputs [dict get $spec outputs]
    set lines [list "* Precharge levels of $cell, written by bench/precharge.tcl" ".include $header" ".include $netlist"]
    lappend lines "vsupply VDD 0 $vdd"

    # clock low through each evaluation, inputs high from before it to the precharge edge
    if {$fall eq ""} {set fall $precharge_edge}
    set count [llength $vectors]
    lappend lines "v$clock $clock 0 [precharge::pwl [lrepeat $count 1] $evaluate_edge $precharge_edge 1 $vdd]"
    foreach pin $inputs {
        set levels [lmap vector $vectors {dict get $vector $pin}]
        lappend lines "v$pin $pin 0 [precharge::pwl $levels $inputs_rise $fall 0 $vdd]"
    }

    # the cell, its outputs loaded
    set nets {}
    foreach port [dict get $subckt ports] {
        if {$port in $inputs || $port in $outputs || $port eq $clock || $port eq "VDD"} {
            lappend nets $port
        } elseif {$port eq "VSS"} {
            lappend nets 0
        } else {
            error "$cell has port $port, which is no pin of its arc list"
        }
    }
    lappend lines "xdut [join $nets] $cell"
    foreach pin $outputs {
        lappend lines "c$pin $pin 0 $load"
    }
    lappend lines {*}$extra

    set saved [list v($clock)]
    foreach pair $pairs {
        foreach node $pair {lappend saved v(xdut.$node)}
    }
    set stop [expr {$count * $cycle + 0.1}]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" \
        "tran ${max_step}n ${stop}n 0 ${max_step}n" "wrdata waves.txt [join $saved]"
    return $lines
}

# Read a wrdata file in one pass: dict name -> list, names in lower case. The
# characteriser's reader copies each column on every line, too slow for a long run.
proc precharge::read_waves {path} {
    set text [views::slurp $path {waveform file}]
    set lines [split [string trim $text] \n]
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        error "garbled waveform header in $path: [lindex $lines 0]"
    }
    set count [llength $names]
    for {set i 0} {$i < $count} {incr i} {set column($i) {}}
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count} {
            error "garbled waveform line in $path: $line"
        }
        set i 0
        foreach value $words {
            # Tcl takes NaN and Inf as doubles, and only they hold an n
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "garbled value '$value' in $path"
            }
            lappend column($i) $value
            incr i
        }
    }
    if {[llength $column(0)] < 2} {
        error "waveform file $path holds fewer than two points"
    }
    set waves [dict create]
    set i 0
    foreach name $names {
        dict set waves $name $column($i)
        incr i
    }
    return $waves
}

# Index range of the samples that span a window
proc precharge::window {times from to} {
    if {[lindex $times 0] > $from || [lindex $times end] < $to} {
        error "window from $from to $to lies outside the waveform"
    }
    set first [expr {max([lsearch -sorted -real -bisect $times $from], 0)}]
    set last [expr {min([lsearch -sorted -real -bisect $times $to] + 1, [llength $times] - 1)}]
    return [list $first $last]
}

# Time from start until a difference last leaves the band and stays inside up to stop
proc precharge::settle {times values band start stop} {
    if {![measure::finite $band] || $band <= 0} {
        error "band must be a positive number, not '$band'"
    }
    set outside -1
    set count 0
    set index 0
    foreach t $times v $values {
        if {$t >= $start && $t <= $stop} {
            incr count
            if {abs($v) >= $band} {set outside $index}
        }
        incr index
    }
    if {$count < 2} {
        error "fewer than two samples from $start to $stop"
    }
    set next [expr {$outside + 1}]
    if {$next >= [llength $times] || [lindex $times $next] > $stop} {
        error "the pair is still [format %.1f [expr {abs([lindex $values $outside]) * 1e3}]] mV apart at [format %.3g [lindex $times $outside]] s"
    }
    if {$outside < 0} {return 0.0}
    set t0 [lindex $times $outside]
    set t1 [lindex $times $next]
    set v0 [expr {abs([lindex $values $outside])}]
    set v1 [expr {abs([lindex $values $next])}]
    set at [expr {$t0 + ($v0 - $band) * ($t1 - $t0) / ($v0 - $v1)}]
    return [expr {max($at, $start) - $start}]
}

# Figures of every cycle: a list, per vector, of dicts pair -> {high NODE settle S levels {H L ...}}
# with the node levels at each mark over VDD
proc precharge::measure {waves clock pairs count vdd} {
    variable cycle
    variable precharge_edge
    variable marks
    variable band
    set times [dict get $waves time]
    set clock_wave [dict get $waves v([string tolower $clock])]
    set last [lindex $marks end]
    set results {}
    for {set index 0} {$index < $count} {incr index} {
        set base [expr {$index * $cycle * 1e-9}]
        set edge_at [expr {$base + $precharge_edge * 1e-9}]
        lassign [precharge::window $times [expr {$edge_at - 0.1e-9}] [expr {$edge_at + ($last + 0.1) * 1e-9}]] first final
        set part [lrange $times $first $final]
        set start [measure::cross $part [lrange $clock_wave $first $final] [expr {$vdd / 2}] rise]
        set result [dict create]
        foreach pair $pairs {
            lassign $pair one two
            set one_wave [lrange [dict get $waves v(xdut.[string tolower $one])] $first $final]
            set two_wave [lrange [dict get $waves v(xdut.[string tolower $two])] $first $final]

            # the node left high by the evaluation, just before the edge
            set before [expr {$edge_at - 0.05e-9}]
            set high [expr {[measure::at $part $one_wave $before] > [measure::at $part $two_wave $before] ? $one : $two}]
            set split [lmap a $one_wave b $two_wave {expr {$a - $b}}]
            set settle [precharge::settle $part $split $band $start [expr {$start + $last * 1e-9}]]
            set levels {}
            foreach mark $marks {
                set when [expr {$start + $mark * 1e-9}]
                lappend levels [expr {[measure::at $part $one_wave $when] / $vdd}] [expr {[measure::at $part $two_wave $when] / $vdd}]
            }
            dict set result $pair [dict create high $high settle $settle levels $levels start $start]
        }
        lappend results $result
    }
    return $results
}

# Mark as a figure name: 0.5 -> 0p5ns
proc precharge::mark_name {mark} {
    return [string map {. p} $mark]ns
}

# Figures of one cell: dict name -> value. The cell's own figure is the node level
# furthest from half VDD at the figure mark, over every node, pair and vector.
proc precharge::figures {cell results} {
    variable marks
    variable figure_mark
    set at [lsearch -exact $marks $figure_mark]
    if {$at < 0} {error "the figure mark $figure_mark is no mark"}
    set figures [dict create]
    set worst {}
    set extremes [dict create]
    set slowest 0.0
    set index 0
    foreach result $results {
        dict for {pair values} $result {
            set levels [dict get $values levels]
            set name ${cell}_v${index}_[join $pair _]
            foreach mark $marks {one two} $levels {
                if {![measure::finite $one] || ![measure::finite $two]} {
                    error "$name: garbled level at $mark ns: $one $two"
                }
                set mean [expr {($one + $two) / 2}]
                dict set figures ${name}_[precharge::mark_name $mark] $mean
                foreach level [list $one $two] {
                    set key [precharge::mark_name $mark]
                    if {![dict exists $extremes $key]} {
                        dict set extremes $key [list $level $level]
                    }
                    lassign [dict get $extremes $key] least greatest
                    dict set extremes $key [list [expr {min($least, $level)}] [expr {max($greatest, $level)}]]
                    if {$mark == $figure_mark && ($worst eq "" || abs($level - 0.5) > abs($worst - 0.5))} {
                        set worst $level
                    }
                }
            }
            set settle [dict get $values settle]
            dict set figures ${name}_settle_ps [expr {$settle * 1e12}]
            set slowest [expr {max($slowest, $settle)}]
        }
        incr index
    }
    if {$worst eq ""} {error "$cell: no level to judge"}
    dict set figures $cell $worst
    dict for {key range} $extremes {
        dict set figures ${cell}_least_$key [lindex $range 0]
        dict set figures ${cell}_greatest_$key [lindex $range 1]
    }
    dict set figures ${cell}_slowest_settle_ps [expr {$slowest * 1e12}]
    return $figures
}

# Markdown table of one cell's results
proc precharge::table {cell vectors results} {
    variable marks
    set lines {}
    set index 0
    foreach vector $vectors result $results {
        dict for {pair values} $result {
            set cells [list $cell v$index [join [precharge::high_pins $vector] { }] [join $pair /] [dict get $values high]]
            foreach {one two} [dict get $values levels] {
                lappend cells [format %.3f/%.3f $one $two]
            }
            lappend cells [format %.0f [expr {[dict get $values settle] * 1e12}]]
            lappend lines "| [join $cells { | }] |"
        }
        incr index
    }
    return $lines
}

# Wiring capacitance of each node of a pair to every other net, from the netlist
proc precharge::node_caps {path cell pair} {
    set caps [balance::load $path $cell]
    set totals {}
    foreach node $pair {
        set sum 0.0
        dict for {nets farads} $caps {
            if {$node in $nets && $nets ne [lsort $pair]} {
                set sum [expr {$sum + $farads}]
            }
        }
        if {$sum <= 0} {error "$path: no capacitance on $node of $cell"}
        lappend totals $sum
    }
    return $totals
}

# Known capacitor of the second method, on the node left low, so that charge sharing
# predicts a third of VDD: its value and the prediction
proc precharge::known {high_cap low_cap} {
    set added [expr {2 * $high_cap - $low_cap}]
    if {$added <= 0} {
        error "node capacitances [format %.3g $high_cap] and [format %.3g $low_cap] F are too unequal for a third"
    }
    return [list $added [precharge::shared $high_cap $low_cap $added 0]]
}

# Charge-sharing level over VDD of a high and a low node, each with an added capacitor
proc precharge::shared {high_cap low_cap on_low on_high} {
    set total [expr {$high_cap + $low_cap + $on_low + $on_high}]
    if {$total <= 0} {error "no capacitance to share"}
    return [expr {($high_cap + $on_high) / $total}]
}

# Whether a simulated level lies within the bound of its prediction
proc precharge::within {simulated predicted bound} {
    foreach value [list $simulated $predicted $bound] {
        if {![measure::finite $value]} {error "garbled level or bound: $value"}
    }
    return [expr {abs($simulated - $predicted) <= $bound}]
}

# Whether the bench's settling time and ngspice's agree within the bound
proc precharge::agree {settle check bound} {
    foreach value [list $settle $check $bound] {
        if {![measure::finite $value]} {error "garbled settling time or bound: $value"}
    }
    return [expr {abs($check - $settle) <= $bound}]
}

# An aborted transient leaves no error line, only these
proc precharge::check_log {log folder} {
    if {[regexp -line {^.*(Timestep too small|simulation\(s\) aborted).*$} $log line]} {
        error "ngspice stopped the transient: [string trim $line] (see $folder/run.log)"
    }
}

# Run one cell's deck and return its vectors and results
proc precharge::run_cell {root cell netlist header vdd folder} {
    variable legal_files
    variable subsets
    variable marks
    variable settle_check_bound
    variable precharge_edge
    variable edge
    variable band
    set spec [char::read_arcs $root/cells/$cell/$cell.arcs]
    set clock [dict get $spec clock]
    set subckt [precharge::subckt $netlist $cell]
    set pairs [precharge::pairs $subckt $clock]
    set vectors [precharge::vectors [dict get $spec pairs] $clock \
        [precharge::legal $root/[dict get $legal_files $cell] $cell]]
    set legal [llength $vectors]
    if {[dict exists $subsets $cell]} {
        set vectors [precharge::subset $vectors [dict get $subsets $cell]]
    }
    puts "precharge bench: $cell, [llength $pairs] pairs ([join [lmap pair $pairs {join $pair /}] {, }]), [llength $vectors] of $legal legal vectors, from $netlist"

    # ngspice's own measure of the first settling time
    lassign [lindex $pairs 0] one two
    set lines [precharge::deck $cell $subckt $spec $header $netlist $vdd $vectors $pairs]
    set from [expr {$precharge_edge + $edge / 2}]
    set to [expr {$from + [lindex $marks end]}]
    lappend lines "let split = abs(v(xdut.$one) - v(xdut.$two))" \
        "meas tran check_settle when split=$band cross=last from=${from}n to=${to}n" \
        "echo \"check_settle \$&check_settle\"" "quit" ".endc" ".end"
    set started [clock milliseconds]
    set log [spice::run $folder [join $lines \n]\n]
    precharge::check_log $log $folder
    set waves [precharge::read_waves $folder/waves.txt]
    set results [precharge::measure $waves $clock $pairs [llength $vectors] $vdd]
    puts [format "precharge bench: %s simulated in %.1f s" $cell [expr {([clock milliseconds] - $started) / 1000.0}]]

    if {![regexp -line {^check_settle (\S+)\s*$} $log -> measured] || ![measure::finite $measured]} {
        error "$cell: ngspice measured no settling time (see $folder/run.log)"
    }
    set first [dict get [lindex $results 0] [lindex $pairs 0]]
    set settle [dict get $first settle]
    set check [expr {$measured - [dict get $first start]}]
    puts [format "precharge bench: %s v0 %s settles in %.1f ps, ngspice's measure %.1f ps" $cell $one [expr {$settle * 1e12}] [expr {$check * 1e12}]]
    if {![precharge::agree $settle $check $settle_check_bound]} {
        error "$cell: settling time [format %.1f [expr {$settle * 1e12}]] ps against ngspice's [format %.1f [expr {$check * 1e12}]] ps"
    }
    return [list $vectors $results $pairs]
}

# Second method: the first vector again, with a known capacitor on one node of the first pair
proc precharge::second {root cell netlist header vdd folder vectors results pairs} {
    variable known_empty
    variable known_bound
    variable precharge_edge
    variable figure_mark
    variable marks
    set spec [char::read_arcs $root/cells/$cell/$cell.arcs]
    set subckt [precharge::subckt $netlist $cell]
    set pair [lindex $pairs 0]
    set high [dict get [lindex $results 0] $pair high]
    set low [lindex [lsearch -inline -all -not -exact $pair $high] 0]
    lassign [precharge::node_caps $netlist $cell [list $high $low]] high_cap low_cap
    set at [lsearch -exact $marks $figure_mark]

    lassign [precharge::known $high_cap $low_cap] capacitance predicted
    set lines [precharge::deck $cell $subckt $spec $header $netlist $vdd [lrange $vectors 0 0] $pairs \
        [list "cknown xdut.$low 0 $capacitance"] [expr {$precharge_edge - $known_empty}]]
    lappend lines "quit" ".endc" ".end"
    precharge::check_log [spice::run $folder [join $lines \n]\n] $folder
    set waves [precharge::read_waves $folder/waves.txt]
    set result [dict get [lindex [precharge::measure $waves [dict get $spec clock] $pairs 1 $vdd] 0] $pair]
    if {[dict get $result high] ne $high} {
        error "second method: $high was not left high in the run with the capacitor on $low"
    }
    lassign [lrange [dict get $result levels] [expr {2 * $at}] [expr {2 * $at + 1}]] one two
    set simulated [expr {($one + $two) / 2}]
    puts [format "precharge bench: second method, %s with %.3f and %.3f fF of wiring, %.3f fF added on %s: charge sharing %.3f, simulated %.3f of VDD" \
        [join $pair /] [expr {$high_cap * 1e15}] [expr {$low_cap * 1e15}] [expr {$capacitance * 1e15}] $low $predicted $simulated]
    set figures [dict create known_cap_fF [expr {$capacitance * 1e15}] known_predicted $predicted known_simulated $simulated]
    set failed {}
    if {![precharge::within $simulated $predicted $known_bound]} {
        set failed [format "%.3f simulated against %.3f" $simulated $predicted]
    }
    return [list $figures $failed]
}

proc precharge::main {root} {
    global env
    variable cells
    variable outside
    variable known_cell
    variable known_bound
    foreach name {SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "$name is not set; signoff runs this bench"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    if {![measure::finite $vdd] || $vdd <= 0} {error "garbled SIGNOFF_VDD: $vdd"}
    set folder $env(SIGNOFF_DIR)/sim
    puts "precharge bench: $env(SIGNOFF_CORNER) at $vdd V"

    # each cell in its own deck
    set figures [dict create]
    set table {}
    set kept {}
    foreach cell $cells {
        set netlist [expr {[dict exists $outside $cell] ? "$root/[dict get $outside $cell]" : $env(SIGNOFF_NETLIST)}]
        lassign [precharge::run_cell $root $cell $netlist $env(SIGNOFF_HEADER) $vdd $folder/$cell] vectors results pairs
        set figures [dict merge $figures [precharge::figures $cell $results]]
        lappend table {*}[precharge::table $cell $vectors $results]
        dict set kept $cell [list $netlist $vectors $results $pairs]
    }

    # the table for datasheets
    variable marks
    set out [open $env(SIGNOFF_DIR)/precharge.md w]
    puts $out "<!-- Generated by bench/precharge.tcl at $env(SIGNOFF_CORNER); levels over VDD, each node of the pair -->"
    puts $out "| Cell | Vector | High rails | Pair | Left high | [join [lmap mark $marks {string cat "$mark ns"}] { | }] | Within 10 mV (ps) |"
    puts $out "|[string repeat ---| [expr {6 + [llength $marks]}]]"
    puts $out [join $table \n]
    close $out

    # second method at the typical corner
    set failed {}
    if {$env(SIGNOFF_PROCESS) eq "tt"} {
        lassign [dict get $kept $known_cell] netlist vectors results pairs
        lassign [precharge::second $root $known_cell $netlist $env(SIGNOFF_HEADER) $vdd $folder/known $vectors $results $pairs] known failed
        set figures [dict merge $figures $known]
    }

    dict for {name value} $figures {
        puts "$name = [format %.5g $value]"
    }
    if {[llength $failed]} {
        error "second method: charge sharing and simulation differ by more than $known_bound of VDD ($failed)"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 0} {
        puts stderr "usage: tclsh bench/precharge.tcl"
        exit 2
    }
    if {[catch {precharge::main $root} message]} {
        puts stderr "precharge bench: $message"
        exit 1
    }
}
