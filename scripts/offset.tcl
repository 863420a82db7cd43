# Evaluation offset of equalised pairs with every input low
# usage: tclsh scripts/offset.tcl NETLIST [FOLDER]
set root [file normalize [file dirname [info script]]/..]
source $root/scripts/spice.tcl
source $root/scripts/balance.tcl
source $root/char/measure.tcl
source $root/cells/pairs.tcl

namespace eval offset {
    variable vdd 1.2
    variable hold 2e-9
    variable fall 40e-12
    variable load 5f
}

# Name and pins of the first subcircuit of a netlist
proc offset::subckt {path} {
    set text [views::slurp $path netlist]
    regsub -all {\n\+} $text { } text
    if {![regexp -nocase -line {^\s*\.subckt\s+(\S+)(.*)$} $text -> cell pins]} {
        error "$path: no subcircuit"
    }
    return [list $cell [regexp -all -inline {\S+} $pins]]
}

# Pin directions from the schematic's PININFO line: dict pin -> I, O or B
proc offset::directions {path} {
    set text [views::slurp $path schematic]
    if {![regexp -line {^\*\.PININFO\s+(.*)$} $text -> info]} {
        error "$path: no PININFO line"
    }
    set directions [dict create]
    foreach word [regexp -all -inline {\S+} $info] {
        if {![regexp {^([^:]+):([IOB])$} $word -> pin direction]} {
            error "$path: garbled PININFO entry $word"
        }
        dict set directions $pin $direction
    }
    return $directions
}

# Charge-sharing estimate of v(one) - v(two) after the CLKB fall, from wiring capacitance.
# The fall pulls each node down by VDD times its share of CLKB coupling, so the node
# with the larger share ends lower.
proc offset::estimate {caps one two} {
    variable vdd
    set shares {}
    foreach node [list $one $two] {
        set near [balance::neighbours $caps $node]
        set total [tcl::mathop::+ 0.0 {*}[dict values $near]]
        if {$total <= 0} {
            error "node $node has no capacitance in the netlist"
        }
        lappend shares [expr {[balance::between $caps CLKB $node] / $total}]
    }
    return [expr {$vdd * ([lindex $shares 1] - [lindex $shares 0])}]
}

# Simulate the cell at typical and return dict node -> volts at the end of the CLKB fall
proc offset::simulate {path folder} {
    global env root
    variable vdd
    variable hold
    variable fall
    variable load
    lassign [offset::subckt $path] cell pins
    set directions [offset::directions $root/cells/$cell/$cell.cdl]
    if {![dict exists $sdl::pairs $cell]} {
        error "no equalised pairs for $cell in cells/pairs.tcl"
    }

    # wire the instance, VSS on ground
    set nodes {}
    foreach pin $pins {
        if {![dict exists $directions $pin]} {
            error "pin $pin of the netlist is not in the schematic of $cell"
        }
        lappend nodes [expr {$pin eq "VSS" ? 0 : $pin}]
    }
    set end [expr {$hold + $fall}]
    set lines [list "* evaluation offset of $cell with every input low"]
    lappend lines ".lib $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"
    lappend lines ".include [file normalize $path]" ".temp 25"
    lappend lines "xdut [join $nodes] $cell" "vdd VDD 0 $vdd"
    lappend lines "vclkb CLKB 0 PWL(0 $vdd $hold $vdd $end 0)"
    dict for {pin direction} $directions {
        if {$pin eq "CLKB"} continue
        if {$direction eq "I"} {lappend lines "v[string tolower $pin] $pin 0 0"}
        if {$direction eq "O"} {lappend lines "c[string tolower $pin] $pin 0 $load"}
    }

    # internal nodes of a subcircuit instance are named instance.node
    set vectors {}
    foreach pair [dict get $sdl::pairs $cell] {
        foreach node [dict get $pair nodes] {
            lappend vectors "v(xdut.$node)"
        }
    }
    lappend lines ".option noinit" ".control" "set wr_singlescale" "set wr_vecnames"
    lappend lines "tran 1p [format %g [expr {$end + 60e-12}]]" "wrdata nodes.txt [join $vectors]" "quit" ".endc" ".end"
    spice::run $folder [join $lines \n]\n

    set waves [measure::read_wrdata $folder/nodes.txt]
    set volts [dict create]
    foreach vector $vectors {
        regexp {xdut\.([^)]+)} $vector -> node
        set name [string tolower $vector]
        if {![dict exists $waves $name]} {
            error "no $vector in $folder/nodes.txt"
        }
        dict set volts $node [measure::at [dict get $waves time] [dict get $waves $name] $end]
    }
    return $volts
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh scripts/offset.tcl NETLIST \[FOLDER\]"
        exit 1
    }
    lassign $argv netlist folder
    if {[catch {
        lassign [offset::subckt $netlist] cell
        if {$folder eq ""} {set folder $root/build/offset/$cell}

        # the run empties its folder, so refuse one that holds anything but an earlier run
        set present [glob -nocomplain -directory $folder *]
        if {[llength $present] && ![file exists $folder/deck.sp]} {
            error "$folder holds other files; name an empty or new folder"
        }
        puts "offset: $cell from $netlist, simulating in $folder"
        set volts [offset::simulate $netlist $folder]
        set caps [balance::load $netlist $cell]
        set end [expr {($offset::hold + $offset::fall) * 1e9}]
        foreach pair [dict get $sdl::pairs $cell] {
            lassign [dict get $pair nodes] one two
            set simulated [expr {[dict get $volts $one] - [dict get $volts $two]}]
            set estimated [offset::estimate $caps $one $two]
            puts [format "offset: %s %.4f V, %s %.4f V at %.2f ns, the end of the CLKB fall" \
                $one [dict get $volts $one] $two [dict get $volts $two] $end]
            puts [format "offset: simulated v(%s) - v(%s) = %+.1f mV" $one $two [expr {$simulated * 1e3}]]
            puts [format "offset: charge-sharing estimate from wiring capacitance = %+.1f mV" [expr {$estimated * 1e3}]]
        }
    } message]} {
        puts stderr "offset: $message"
        exit 1
    }
}
