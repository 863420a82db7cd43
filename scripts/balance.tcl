# Capacitance balance of equalised node pairs
# usage: tclsh scripts/balance.tcl NETLIST CELL
source [file join [file dirname [info script]] views.tcl]

namespace eval balance {
    variable ratio 0.10
    variable floor 20e-18
}

# Convert a SPICE capacitance such as 4.4103e-16, 91.77a or 0.2fF to farads
proc balance::farads {value} {
    if {![regexp -nocase {^([+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?$} $value -> number scale]} {
        error "garbled capacitance: $value"
    }
    set factor [dict get {
        "" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18
    } [string tolower $scale]]
    return [expr {$number * $factor}]
}

# Wiring capacitance of one subcircuit, summed per net pair: dict {a b} -> farads, names sorted
proc balance::load {path cell} {
    set text [views::slurp $path netlist]

    # join continuation lines
    regsub -all {\n\+} $text { } text

    set inside 0
    set found 0
    set caps [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $cell]
            if {$inside} {set found 1}
            continue
        }
        if {$head eq ".ends"} {
            if {$inside} {return $caps}
            continue
        }
        if {!$inside || [string index $head 0] ne "c"} continue

        # read C<name> net net value
        if {[llength $words] != 4} {
            error "$path: garbled capacitor line in $cell: $line"
        }
        lassign $words name first second value
        if {[catch {balance::farads $value} farads]} {
            error "$path: $farads in $cell: $line"
        }
        if {$first eq $second} {
            error "$path: capacitor $name of $cell joins $first to itself"
        }
        set key [lsort [list $first $second]]
        if {[dict exists $caps $key]} {
            set farads [expr {[dict get $caps $key] + $farads}]
        }
        dict set caps $key $farads
    }
    if {$found} {
        error "$path: subcircuit $cell has no .ends"
    }
    error "$path: no subcircuit $cell"
}

# Capacitance between two nets, zero where they do not touch
proc balance::between {caps first second} {
    set key [lsort [list $first $second]]
    if {[dict exists $caps $key]} {
        return [dict get $caps $key]
    }
    return 0.0
}

# Nets that touch a node, with their capacitance to it
proc balance::neighbours {caps node} {
    set near [dict create]
    dict for {key farads} $caps {
        lassign $key first second
        if {$first eq $node} {dict set near $second $farads}
        if {$second eq $node} {dict set near $first $farads}
    }
    return $near
}

# Mirror map of one pair entry, filled in both ways
proc balance::mirror_map {pair} {
    foreach key {nodes mirror} {
        if {![dict exists $pair $key]} {
            error "pair entry without $key: $pair"
        }
    }
    set nodes [dict get $pair nodes]
    set list [dict get $pair mirror]
    if {[llength $nodes] != 2 || [lindex $nodes 0] eq [lindex $nodes 1]} {
        error "a pair needs two different nodes, not '$nodes'"
    }
    if {[llength $list] % 2} {
        error "mirror map of $nodes has an odd number of nets: $list"
    }
    set map [dict create]
    foreach {first second} $list {
        foreach net [list $first $second] {
            if {[dict exists $map $net] || $net in $nodes} {
                error "mirror map of $nodes names $net twice or names a pair node"
            }
        }
        dict set map $first $second
        dict set map $second $first
    }
    return $map
}

# One comparison of two capacitances against the bound
proc balance::judge {first a second b} {
    variable ratio
    variable floor
    set bound [expr {max($ratio * max($a, $b), $floor)}]
    set pass [expr {abs($a - $b) <= $bound}]
    return [dict create first $first a $a second $second b $b bound $bound pass $pass]
}

# Comparisons of one pair: each coupled net against its mirror, then the totals
proc balance::compare {caps pair} {
    set map [balance::mirror_map $pair]
    lassign [dict get $pair nodes] one two
    set near_one [balance::neighbours $caps $one]
    set near_two [balance::neighbours $caps $two]
    foreach node [list $one $two] near [list $near_one $near_two] {
        if {[dict size $near] == 0} {
            error "node $node has no capacitance in the netlist"
        }
    }

    # gather nets seen from either node, in the first node's terms
    set nets [dict keys $near_one]
    foreach net [dict keys $near_two] {
        lappend nets [expr {[dict exists $map $net] ? [dict get $map $net] : $net}]
    }
    set results {}
    foreach net [lsort -unique $nets] {
        if {$net in [list $one $two]} continue
        set other [expr {[dict exists $map $net] ? [dict get $map $net] : $net}]
        lappend results [balance::judge $one-$net [balance::between $caps $one $net] \
            $two-$other [balance::between $caps $two $other]]
    }

    # add up each node's total, the mutual capacitance included
    set totals {}
    foreach near [list $near_one $near_two] {
        lappend totals [tcl::mathop::+ 0.0 {*}[dict values $near]]
    }
    lappend results [balance::judge "$one total" [lindex $totals 0] "$two total" [lindex $totals 1]]
    return $results
}

# Comparisons of every pair of a cell in one netlist
proc balance::check {path cell pairs} {
    if {[llength $pairs] == 0} {
        error "no equalised pairs given for $cell"
    }
    set caps [balance::load $path $cell]
    set results {}
    foreach pair $pairs {
        lappend results {*}[balance::compare $caps $pair]
    }
    return $results
}

# Table of comparisons in aF
proc balance::table {results} {
    set lines [list [format "%-14s %9s   %-14s %9s %9s %9s  %s" node aF mirror aF diff bound result]]
    foreach result $results {
        dict with result {
            lappend lines [format "%-14s %9.2f   %-14s %9.2f %9.2f %9.2f  %s" \
                $first [expr {$a * 1e18}] $second [expr {$b * 1e18}] \
                [expr {abs($a - $b) * 1e18}] [expr {$bound * 1e18}] [expr {$pass ? "pass" : "FAIL"}]]
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/balance.tcl NETLIST CELL"
        exit 1
    }
    lassign $argv netlist cell
    if {[catch {
        source [file join [file dirname [info script]] .. cells pairs.tcl]
        if {![dict exists $sdl::pairs $cell]} {
            error "no equalised pairs for $cell in cells/pairs.tcl"
        }
        puts "balance: reading $cell from $netlist"
        set caps [balance::load $netlist $cell]
        puts "balance: [dict size $caps] net pairs carry wiring capacitance"
        set results {}
        foreach pair [dict get $sdl::pairs $cell] {
            puts "balance: comparing [join [dict get $pair nodes] { with }]"
            lappend results {*}[balance::compare $caps $pair]
        }
    } message]} {
        puts stderr "balance: $message"
        exit 1
    }
    puts [balance::table $results]
    set failed 0
    foreach result $results {
        if {![dict get $result pass]} {incr failed}
    }
    puts "balance: $cell: [llength $results] comparisons, $failed failed"
    exit [expr {$failed > 0}]
}
