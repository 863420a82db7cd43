# Setup and hold of SDL input rails
# usage: tclsh char/constraints.tcl CELL CORNER
set root [file normalize [file dirname [info script]]/..]
source $root/char/setup.tcl
source $root/char/measure.tcl
source $root/scripts/spice.tcl
source $root/char/characterise.tcl

namespace eval constraints {
    # Grid of both constraint tables (20 to 80% slews in ns): clock edge, then input rail
    variable clock_slews {0.05 0.2}
    variable data_slews {0.05 0.2}

    # Load on each output, and the highest level of the rail that must stay low
    variable load 3e-15
    variable limit 0.1

    # Longest time step: against 2 ps it moved no peak by more than 0.0003 of VDD, less
    # than 0.5 ps of a knee, and runs three times as fast (characterisation guide, Search)
    variable step 10e-12

    # Offsets of the input rail's 50% point from CLKB's 50% point: the safe end of each
    # search first, then the end that breaks the cell, and the number of halvings
    variable windows {setup {-400e-12 400e-12} hold {300e-12 -500e-12}}
    variable halvings 9

    # Clock edges of every run: a previous evaluation where the history has one, 2 ns of
    # precharge, then the measured fall and, 1.5 ns later, the rise
    variable previous_fall 0.1e-9
    variable evaluation 1.5e-9
    variable precharge 2e-9
    variable settle 0.6e-9

    # Pairs that the history empties resolve this long before CLKB's falling 50% point
    variable resolve_lead 1e-9
}

# Level of a Liberty function, such as "!CLKB & (AL | BL)", in a state
proc constraints::level {function levels} {
    set text [string map {& " && " | " || "} $function]
    set text [regsub -all {[A-Za-z_]\w*} $text {[dict get $levels &]}]
    if {[catch {expr $text} value]} {
        error "cannot evaluate function '$function' in state '$levels': $value"
    }
    return [expr {$value ? 1 : 0}]
}

# Outputs that must stay low while CLKB is low in a state
proc constraints::low_rails {spec state} {
    set levels [dict merge $state [list [dict get $spec clock] [expr {1 - [dict get $spec precharge]}]]]
    set rails {}
    foreach output [dict get $spec outputs] {
        if {![dict exists $spec functions $output]} {
            error "no function for $output"
        }
        if {[constraints::level [dict get $spec functions $output] $levels] == 0} {
            lappend rails $output
        }
    }
    if {[llength $rails] == 0} {
        error "no output must stay low in state '$state'"
    }
    return $rails
}

# Whether a cell's pairs must be resolved before it evaluates; a cell with input arcs,
# such as sdl_cmpg_1, takes its rails as they rise during evaluation
proc constraints::needed {spec} {
    return [expr {[llength [dict get $spec pairs]] > 0 && [dict size [dict get $spec input_arcs]] == 0}]
}

# Clock and rail slews of a cell's setup and hold tables: the arc list's own grid, or the library's
proc constraints::grid {spec} {
    if {[dict exists $spec constraint_grid]} {
        set grid [dict get $spec constraint_grid]
        return [list [dict get $grid clock] [dict get $grid data]]
    }
    return [list $constraints::clock_slews $constraints::data_slews]
}

# Every search: each input rail with its own pair empty and each other pair resolved
# either way, or in the side states that the arc list names for the rail
proc constraints::searches {spec} {
    set pairs [dict get $spec pairs]
    if {[llength $pairs] == 0} {
        error "no input pairs in the arc list"
    }
    if {![constraints::needed $spec]} {
        error "the arc list has input arcs, so its pairs may rise during evaluation"
    }
    lassign [constraints::grid $spec] clock_slews data_slews
    set searches {}
    foreach pair $pairs {
        # side states of the other pairs
        set sides [list {}]
        foreach other $pairs {
            if {$other eq $pair} continue
            lassign $other high low
            set grown {}
            foreach side $sides {
                lappend grown [concat $side [list $high 1 $low 0]] [concat $side [list $high 0 $low 1]]
            }
            set sides $grown
        }
        foreach pin $pair {
            set partner [lindex [lsearch -all -inline -not -exact $pair $pin] 0]
            set pin_sides $sides
            if {[dict exists $spec sides $pin]} {
                set pin_sides [lmap state [dict get $spec sides $pin] {constraints::side_levels $pairs $pair $state}]
            }
            foreach side $pin_sides {
                set state [concat [list $pin 1 $partner 0] $side]
                set rails [constraints::low_rails $spec $state]
                foreach kind {setup hold} {
                    foreach clock_slew $clock_slews {
                        foreach data_slew $data_slews {
                            lappend searches [dict create kind $kind pin $pin state $state rails $rails \
                                clock_slew $clock_slew data_slew $data_slew]
                        }
                    }
                }
            }
        }
    }
    return $searches
}

# Levels of the other pairs in a listed side state, in the order of the pairs
proc constraints::side_levels {pairs own state} {
    set side {}
    foreach pair $pairs {
        if {$pair eq $own} continue
        foreach pin $pair {
            if {![dict exists $state $pin]} {
                error "side state '$state' does not name $pin"
            }
            lappend side $pin [dict get $state $pin]
        }
    }
    return $side
}

# Times of every run: the previous evaluation's edges, the measured fall and rise
proc constraints::clock_times {} {
    set previous_rise [expr {$constraints::previous_fall + $constraints::evaluation}]
    set fall [expr {$previous_rise + $constraints::precharge}]
    return [list $constraints::previous_fall $previous_rise $fall [expr {$fall + $constraints::evaluation}]]
}

# Histories before the measured edge: the pairs settled at their levels from the DC point,
# a long precharge with every pair empty, and a clocked evaluation of each previous vector.
# The last two empty every pair and resolve it again during precharge.
proc constraints::histories {spec} {
    set histories [list [dict create name dc] [dict create name cold]]
    foreach vector [constraints::previous_vectors $spec] {
        lappend histories [dict create name after_[constraints::vector_name $spec $vector] previous $vector]
    }
    return $histories
}

# Previous vectors: those that the arc list names, or every pair resolved either way
proc constraints::previous_vectors {spec} {
    if {[dict exists $spec previous]} {
        return [dict get $spec previous]
    }
    set vectors [list {}]
    foreach pair [dict get $spec pairs] {
        lassign $pair high low
        set grown {}
        foreach vector $vectors {
            lappend grown [concat $vector [list $high 1 $low 0]] [concat $vector [list $high 0 $low 1]]
        }
        set vectors $grown
    }
    return $vectors
}

# Short name of a vector: the resolved rail of each pair, such as AH_BL
proc constraints::vector_name {spec vector} {
    set rails {}
    foreach pair [dict get $spec pairs] {
        lassign $pair high low
        if {![dict exists $vector $high] || ![dict exists $vector $low]} {
            error "vector '$vector' does not name $high and $low"
        }
        set levels [list [dict get $vector $high] [dict get $vector $low]]
        if {$levels eq {1 0}} {
            lappend rails $high
        } elseif {$levels eq {0 1}} {
            lappend rails $low
        } else {
            error "vector '$vector' leaves the pair $high $low unresolved"
        }
    }
    return [join $rails _]
}

# Parameters of one run: every input's levels and edges, the clock edges, the stop time and
# the time from which the outputs are judged. The search's history (default dc) sets each
# input's level from the DC point (p_), while the pairs are empty (e_) and once they resolve (a_).
proc constraints::params {spec vdd search} {
    set kind [dict get $search kind]
    set target [dict get $search pin]
    set history [expr {[dict exists $search history] ? [dict get $search history] : {name dc}}]
    set clock_ramp [char::ramp [expr {[dict get $search clock_slew] * 1e-9}]]
    set data_ramp [char::ramp [expr {[dict get $search data_slew] * 1e-9}]]
    set prep_ramp [char::ramp $char::prep_slew]
    lassign [constraints::clock_times] previous_fall previous_rise fall rise

    if {$kind eq "setup"} {
        set edge [expr {$fall + $clock_ramp / 2}]
        set stop [expr {$edge + [lindex [dict get $constraints::windows setup] 1] + $data_ramp + $constraints::settle}]
    } else {
        set edge [expr {$rise + $clock_ramp / 2}]
        set stop [expr {$edge + [lindex [dict get $constraints::windows hold] 0] + $data_ramp + $constraints::settle}]
    }
    set clocked [dict exists $history previous]
    set params [dict create rc $clock_ramp tf $fall tr $rise rp $prep_ramp hc $clocked \
        hf $previous_fall hr $previous_rise ha [expr {$fall + $clock_ramp / 2 - $constraints::resolve_lead - $prep_ramp / 2}]]

    foreach pin [dict get $spec inputs] {
        set level [expr {[dict exists $search state $pin] ? [dict get $search state $pin] : 0}]
        if {$pin eq $target} {
            # the target rail rises into a setup edge and falls after a hold edge
            set level [expr {$kind eq "setup" ? 0 : 1}]
        }
        switch -- [dict get $history name] {
            dc {
                set previous $level
                set empty $level
            }
            cold {
                set previous 0
                set empty 0
            }
            default {
                if {![dict exists $history previous $pin]} {
                    error "history [dict get $history name] gives $pin no previous level"
                }
                set previous [dict get $history previous $pin]
                set empty 0
            }
        }
        dict set params p_$pin [expr {$previous * $vdd}]
        dict set params e_$pin [expr {$empty * $vdd}]
        dict set params a_$pin [expr {$level * $vdd}]
        dict set params r_$pin $data_ramp
        if {$pin eq $target} {
            dict set params b_$pin [expr {$kind eq "setup" ? $vdd : 0}]
            dict set params s_$pin [expr {$edge - $data_ramp / 2}]
            dict set params k_$pin 1
        } else {
            dict set params b_$pin [expr {$level * $vdd}]
            dict set params s_$pin $fall
            dict set params k_$pin 0
        }
    }
    return [list $params $stop $fall]
}

# The cell, its sources and loads, with the parameters of a first run as defaults
proc constraints::circuit {cell spec vdd ports first} {
    set clock [dict get $spec clock]
    set lines {}
    lassign [constraints::params $spec $vdd $first] defaults
    dict set defaults toff 0
    foreach name [lsort [dict keys $defaults]] {
        lappend lines ".param $name=[dict get $defaults $name]"
    }
    lappend lines "xdut [join $ports] $cell"
    lappend lines "vvdd VDD 0 $vdd"
    lappend lines "vvss VSS 0 0"

    # a clocked history lowers CLKB for the previous evaluation; the others keep it high
    lappend lines "v_$clock $clock 0 PWL(0 $vdd {hf} $vdd {hf+rp} {$vdd*(1-hc)} {hr} {$vdd*(1-hc)} {hr+rp} $vdd\
        {tf} $vdd {tf+rc} 0 {tr} 0 {tr+rc} $vdd 40n $vdd)"
    foreach pin [dict get $spec inputs] {
        lappend lines "v_$pin $pin 0 PWL(0 {p_$pin} {hr} {p_$pin} {hr+rp} {e_$pin} {ha} {e_$pin} {ha+rp} {a_$pin}\
            {s_$pin+k_$pin*toff} {a_$pin} {s_$pin+k_$pin*toff+r_$pin} {b_$pin} 40n {b_$pin})"
    }
    foreach pin [dict get $spec outputs] {
        lappend lines "c_$pin $pin 0 $constraints::load"
    }
    lappend lines ".save [join [lmap pin [dict get $spec outputs] {string cat v( $pin )}]]"
    lappend lines ".option noinit klu method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-10"
    return $lines
}

# Lines of one run at the current offset, leaving in peak the highest of the outputs
# that must stay low from the measured fall on; a previous evaluation may raise them before
proc constraints::run_lines {search vdd stop from} {
    set rails [dict get $search rails]
    if {[llength $rails] == 0} {
        error "[dict get $search pin] in '[dict get $search state]' leaves no output low"
    }
    set lines [list "reset" "tran 1p $stop $from $constraints::step" "let peak = vecmax(v([lindex $rails 0])) / $vdd"]
    foreach rail [lrange $rails 1 end] {
        lappend lines "let other = vecmax(v($rail)) / $vdd" "if other > peak" "let peak = other" "end"
    }
    return $lines
}

# Tasks: one a rail, kind and grid point, with every side state in every history as its
# candidates, the first grid point first
proc constraints::tasks {spec} {
    set histories [constraints::histories $spec]
    set tasks {}
    set order {}
    foreach search [constraints::searches $spec] {
        set key [list [dict get $search kind] [dict get $search pin] [dict get $search clock_slew] [dict get $search data_slew]]
        if {![dict exists $tasks $key]} {
            lappend order $key
            dict set tasks $key [dict create kind [dict get $search kind] pin [dict get $search pin] \
                clock_slew [dict get $search clock_slew] data_slew [dict get $search data_slew] candidates {}]
        }
        foreach history $histories {
            dict with tasks $key {
                lappend candidates [dict merge $search [dict create history $history]]
            }
        }
    }
    lassign [constraints::grid $spec] clock_slews data_slews
    set first {}
    set rest {}
    foreach key $order {
        lassign $key kind pin clock_slew data_slew
        if {$clock_slew == [lindex $clock_slews 0] && $data_slew == [lindex $data_slews 0]} {
            lappend first [dict get $tasks $key]
        } else {
            lappend rest [dict get $tasks $key]
        }
    }
    return [concat $first $rest]
}

# Index of the candidate with the same side state and history as another task's result
proc constraints::same_candidate {task found} {
    set index 0
    foreach candidate [dict get $task candidates] {
        if {[char::same_state [dict get $candidate state] [dict get $found state]]
                && [dict get $candidate history name] eq [dict get $found history]} {
            return $index
        }
        incr index
    }
    error "[dict get $task kind] of [dict get $task pin] has no candidate in '[dict get $found state]' after [dict get $found history]"
}

# Halvings that bring a window down to the resolution of the full one
proc constraints::halvings {safe unsafe} {
    set width [expr {abs($unsafe - $safe)}]
    if {$width <= [constraints::resolution]} {
        return 1
    }
    return [expr {max(1, int(ceil(log($width / [constraints::resolution]) / log(2) - 1e-9)))}]
}

# First job of a task: its start candidate over the whole window, every other one checked
proc constraints::first_job {task start} {
    lassign [dict get $constraints::windows [dict get $task kind]] safe unsafe
    set count [llength [dict get $task candidates]]
    set checks [lsearch -all -inline -not -exact [constraints::indices $count] $start]
    return [dict create candidate $start safe $safe unsafe $unsafe \
        halvings $constraints::halvings checks $checks]
}

# Indices 0 to COUNT - 1
proc constraints::indices {count} {
    set list {}
    for {set index 0} {$index < $count} {incr index} {lappend list $index}
    return $list
}

# Lines of one job: the search of one candidate by halving, then each check at its knee,
# or at the window's far end when nothing breaks there
proc constraints::job_lines {spec vdd task job index} {
    set limit $constraints::limit
    set candidates [dict get $task candidates]
    set search [lindex $candidates [dict get $job candidate]]
    lassign [constraints::params $spec $vdd $search] params stop from
    set run [constraints::run_lines $search $vdd $stop $from]
    set safe [dict get $job safe]
    set unsafe [dict get $job unsafe]

    set lines [list "* job $index: [dict get $search kind] of [dict get $search pin] in [dict get $search state] after [dict get $search history name]"]
    dict for {name value} $params {
        lappend lines "alterparam $name=$value"
    }
    lappend lines "set lo = $safe" "set hi = $unsafe" "set at = $unsafe"
    lappend lines "alterparam toff=$safe" {*}$run "echo \"job $index safe \$&peak\""
    lappend lines "alterparam toff=$unsafe" {*}$run "echo \"job $index unsafe \$&peak\""
    lappend lines "if peak > $limit"
    lappend lines "  repeat [dict get $job halvings]"
    lappend lines "    let mid = (\$lo + \$hi) / 2"
    lappend lines "    set mid = \"\$&mid\""
    lappend lines "    alterparam toff=\$mid"
    foreach line $run {lappend lines "    $line"}
    lappend lines "    if peak > $limit" "      set hi = \"\$mid\"" "    else" "      set lo = \"\$mid\"" "    end"
    lappend lines "  end"
    lappend lines "  set at = \"\$lo\""
    lappend lines "end"
    lappend lines "echo \"job $index knee \$lo \$hi\""

    # every other candidate at the offset just found
    foreach check [dict get $job checks] {
        set other [lindex $candidates $check]
        lassign [constraints::params $spec $vdd $other] params stop from
        dict for {name value} $params {
            lappend lines "alterparam $name=$value"
        }
        lappend lines "alterparam toff=\$at" {*}[constraints::run_lines $other $vdd $stop $from]
        lappend lines "echo \"job $index check $check \$&peak\""
    }
    return $lines
}

# The deck of one round: every job in ngspice's control language, one model load
proc constraints::deck {cell corner spec netlist ports tasks jobs} {
    global env
    set vdd [dict get $corner vdd]
    set lines {}
    lappend lines "* $cell setup and hold, [dict get $corner process] [dict get $corner vdd] V [dict get $corner temp] C"
    lappend lines ".lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_[dict get $corner process]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".include $netlist"
    set first [dict get [lindex $jobs 0] task]
    lappend lines {*}[constraints::circuit $cell $spec $vdd $ports [lindex [dict get [lindex $tasks $first] candidates] 0]]
    lappend lines ".control"
    set index 0
    foreach job $jobs {
        lappend lines {*}[constraints::job_lines $spec $vdd [lindex $tasks [dict get $job task]] $job $index]
        incr index
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# What one job left in the log: its end peaks, its knee and each check's peak
proc constraints::parse_job {log index job} {
    set outcome [dict create]
    foreach end {safe unsafe} {
        if {![regexp -line "^job $index $end (\\S+)\\s*$" $log -> peak] || ![measure::finite $peak]} {
            error "job $index has no $end peak in the log"
        }
        dict set outcome ${end}_peak $peak
    }
    if {![regexp -line "^job $index knee (\\S+) (\\S+)\\s*$" $log -> lo hi] \
            || ![measure::finite $lo] || ![measure::finite $hi]} {
        error "job $index has no knee in the log"
    }
    dict set outcome lo $lo
    dict set outcome hi $hi
    set checks {}
    foreach check [dict get $job checks] {
        if {![regexp -line "^job $index check $check (\\S+)\\s*$" $log -> peak] || ![measure::finite $peak]} {
            error "job $index has no peak of check $check in the log"
        }
        lappend checks $check $peak
    }
    dict set outcome checks $checks
    return $outcome
}

# Settle one job's outcome into its task: the knee it found, and the next job when a check
# breaks there. That job searches the check with the highest peak between the safe end and
# this knee, so the task ends on the earliest knee of all its candidates.
proc constraints::settle_job {task job outcome} {
    set candidates [dict get $task candidates]
    set search [lindex $candidates [dict get $job candidate]]
    set limit $constraints::limit
    if {[dict get $outcome safe_peak] > $limit} {
        error "[dict get $task kind] of [dict get $task pin] in '[dict get $search state]' after [dict get $search history name]:\
            the rail that must stay low reaches [format %.3f [dict get $outcome safe_peak]] of VDD at the safe end of the window"
    }

    # the knee keeps the safe end of the last interval; with nothing broken, the far end,
    # which is the window's only in a task's first search
    lassign [dict get $constraints::windows [dict get $task kind]] safe far
    if {[dict get $outcome unsafe_peak] > $limit} {
        set offset [dict get $outcome lo]
        set bound knee
        set resolution [expr {abs([dict get $outcome hi] - [dict get $outcome lo])}]
    } else {
        set offset [dict get $job unsafe]
        set bound [expr {$offset == $far ? "window" : "knee"}]
        set resolution 0.0
    }
    dict set task found [dict create state [dict get $search state] history [dict get $search history name] \
        offset $offset bound $bound resolution $resolution]
    dict incr task rounds

    set worst ""
    set worst_peak $limit
    foreach {check peak} [dict get $outcome checks] {
        if {$peak > $worst_peak} {
            set worst $check
            set worst_peak $peak
        }
    }
    if {$worst eq ""} {
        return [list $task {}]
    }
    if {[dict get $task rounds] >= [llength $candidates]} {
        error "[dict get $task kind] of [dict get $task pin]: a check still breaks after [dict get $task rounds] searches,\
            so the peak does not rise with the offset"
    }
    set checks [lsearch -all -inline -not -exact [constraints::indices [llength $candidates]] $worst]
    set next [dict create task [dict get $job task] candidate $worst safe $safe unsafe $offset \
        halvings [constraints::halvings $safe $offset] checks $checks]
    return [list $task $next]
}

# The result entry of a settled task, as Liberty and the bench read it
proc constraints::entry {task} {
    set found [dict get $task found]
    return [dict create kind [dict get $task kind] pin [dict get $task pin] state [dict get $found state] \
        history [dict get $found history] value [constraints::value [dict get $task kind] [dict get $found offset]] \
        bound [dict get $found bound] resolution [dict get $found resolution] rounds [dict get $task rounds] \
        clock_slew [dict get $task clock_slew] data_slew [dict get $task data_slew]]
}

# Width of the last interval of a search, in seconds
proc constraints::resolution {} {
    lassign [dict get $constraints::windows setup] safe unsafe
    return [expr {abs($unsafe - $safe) / 2.0 ** $constraints::halvings}]
}

# Liberty's figure from the latest safe arrival or the earliest safe change, in seconds
proc constraints::value {kind offset} {
    return [expr {$kind eq "setup" ? -$offset : $offset}]
}

# The worst figure of one pin, kind and grid point over the entries given
proc constraints::worst {searches kind pin clock_slew data_slew} {
    set worst {}
    foreach search $searches {
        if {[dict get $search kind] ne $kind || [dict get $search pin] ne $pin} continue
        if {abs([dict get $search clock_slew] - $clock_slew) > 1e-9 || abs([dict get $search data_slew] - $data_slew) > 1e-9} continue
        if {$worst eq "" || [dict get $search value] > [dict get $worst value]} {
            set worst $search
        }
    }
    if {$worst eq ""} {
        error "no $kind search of $pin at clock slew $clock_slew and input slew $data_slew"
    }
    return $worst
}

# Read a constraints result, failing when it is missing or garbled
proc constraints::read_result {path} {
    set text [views::slurp $path {constraints result}]
    if {[catch {dict size $text}] || ![dict exists $text searches] || ![dict exists $text cell]} {
        error "garbled constraints result: $path"
    }
    foreach search [dict get $text searches] {
        foreach key {kind pin state history value bound clock_slew data_slew} {
            if {[catch {dict exists $search $key} present] || !$present} {
                error "garbled constraints result: $path has a search without $key"
            }
        }
        if {![measure::finite [dict get $search value]]} {
            error "garbled constraints result: $path has the value '[dict get $search value]'"
        }
    }
    return $text
}

# Run rounds of jobs until every task has settled, one deck a round
proc constraints::rounds {cell corner spec netlist ports folder tasks jobs label} {
    set round 0
    while {[llength $jobs] > 0} {
        incr round
        set checks 0
        foreach job $jobs {incr checks [llength [dict get $job checks]]}
        puts "constraints: $cell: $label, round $round: [llength $jobs] searches and $checks checks"
        set log [spice::run $folder/$label-$round [constraints::deck $cell $corner $spec $netlist $ports $tasks $jobs]]

        set next {}
        set index 0
        foreach job $jobs {
            set outcome [constraints::parse_job $log $index $job]
            lassign [constraints::settle_job [lindex $tasks [dict get $job task]] $job $outcome] task follow
            lset tasks [dict get $job task] $task
            if {$follow ne ""} {lappend next $follow}
            incr index
        }
        set jobs $next
    }
    return $tasks
}

# Run every task of one cell at one corner and write the result
proc constraints::characterise {root cell corner_name {netlist ""} {folder ""}} {
    set corners [char::corners $root/signoff/sdl.limits.toml]
    if {![dict exists $corners $corner_name]} {
        error "unknown corner: $corner_name"
    }
    set corner [dict get $corners $corner_name]
    if {$netlist eq ""} {set netlist $root/build/extracted/$cell.spice}
    if {$folder eq ""} {set folder $root/build/constraints/$cell/$corner_name}
    set netlist [file normalize $netlist]
    set spec [char::read_arcs $root/cells/$cell/$cell.arcs]
    set ports [char::netlist_ports $netlist $cell]

    # the extracted netlist must carry every pin of the arc list
    foreach pin [concat [dict get $spec clock] [dict get $spec inputs] [dict get $spec outputs] VDD VSS] {
        if {$pin ni $ports} {
            error "$netlist: $cell has no port $pin"
        }
    }
    set tasks [constraints::tasks $spec]
    set histories [llength [constraints::histories $spec]]
    puts "constraints: $cell $corner_name: [llength $tasks] tasks, each over its side states in $histories histories"
    file delete -force $folder
    file mkdir $folder

    # search the first grid point from its first side state as settled at DC
    lassign [constraints::grid $spec] clock_slews data_slews
    set jobs {}
    set later {}
    set index 0
    foreach task $tasks {
        if {[dict get $task clock_slew] == [lindex $clock_slews 0] && [dict get $task data_slew] == [lindex $data_slews 0]} {
            lappend jobs [dict merge [constraints::first_job $task 0] [dict create task $index]]
        } else {
            lappend later $index
        }
        incr index
    }
    set tasks [constraints::rounds $cell $corner $spec $netlist $ports $folder $tasks $jobs first]

    # start every other grid point from the candidate that the first point found worst
    set jobs {}
    foreach index $later {
        set task [lindex $tasks $index]
        set first [constraints::worst [lmap settled $tasks {
            expr {[dict exists $settled found] ? [constraints::entry $settled] : [continue]}
        }] [dict get $task kind] [dict get $task pin] [lindex $clock_slews 0] [lindex $data_slews 0]]
        set start [constraints::same_candidate $task $first]
        lappend jobs [dict merge [constraints::first_job $task $start] [dict create task $index]]
    }
    if {[llength $jobs] > 0} {
        set tasks [constraints::rounds $cell $corner $spec $netlist $ports $folder $tasks $jobs grid]
    }

    set entries [lmap task $tasks {constraints::entry $task}]
    set result [dict create cell $cell corner $corner_name vdd [dict get $corner vdd] \
        clock_slews $clock_slews data_slews $data_slews load $constraints::load limit $constraints::limit \
        windows $constraints::windows histories [lmap history [constraints::histories $spec] {dict get $history name}] \
        searches $entries]
    set out [open $folder/result.tcl w]
    puts $out $result
    close $out
    foreach kind {setup hold} {
        foreach pin [dict get $spec inputs] {
            set worst [constraints::worst $entries $kind $pin [lindex $clock_slews 0] [lindex $data_slews 0]]
            puts [format "constraints: %s %s: %s of %s %.1f ps (%s, %s, after %s)" $cell $corner_name $kind $pin \
                [expr {[dict get $worst value] * 1e12}] [dict get $worst bound] [dict get $worst state] [dict get $worst history]]
        }
    }
    puts "constraints: $cell $corner_name: done"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/constraints.tcl CELL CORNER"
        exit 2
    }
    set start [clock milliseconds]
    if {[catch {constraints::characterise $root {*}$argv} message]} {
        puts stderr "constraints: $message"
        exit 1
    }

    # wall time, for the run-time budget
    puts [format "constraints: %s %s: %.0f s" {*}$argv [expr {([clock milliseconds] - $start) / 1000.0}]]
}
