# Readers and cross-checks of the cell views
namespace eval views {}

# Read a whole file, failing clearly when it is missing
proc views::slurp {path {what file}} {
    if {![file readable $path]} {
        error "missing $what: $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Convert a SPICE size such as 0.64u, 740.00n or 1.2e-6 to um
proc views::um {value} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $value -> number unit]} {
        error "garbled size: $value"
    }
    switch -- [string tolower $unit] {
        ""  {return [expr {$number * 1e6}]}
        u   {return [expr {double($number)}]}
        n   {return [expr {$number * 1e-3}]}
        default {error "unknown unit in size: $value"}
    }
}

# Devices of one subcircuit in a CDL file: dict name -> {w um nf n}
proc views::cdl_devices {path cell} {
    set lines [split [views::slurp $path] \n]
    set inside 0
    set found 0
    set devices [dict create]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {continue}
        set words [regexp -all -inline {\S+} $line]
        set head [string toupper [lindex $words 0]]
        if {$head eq ".SUBCKT"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} {set found 1}
            continue
        }
        if {$head eq ".ENDS"} {
            if {$inside} {return $devices}
            continue
        }
        if {!$inside} {continue}
        if {[string index $head 0] ne "M"} {
            error "$path: unexpected line in $cell: $line"
        }

        # M<name> d g s b model w=.. l=.. ng=..
        if {[llength $words] < 6} {
            error "$path: garbled device line in $cell: $line"
        }
        set name [string range [lindex $words 0] 1 end]
        set params [dict create ng 1]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                error "$path: garbled parameter '$word' in $cell: $line"
            }
            dict set params [string tolower $key] $value
        }
        if {![dict exists $params w]} {
            error "$path: device $name of $cell has no width"
        }
        if {[dict exists $devices $name]} {
            error "$path: device $name appears twice in $cell"
        }
        set nf [dict get $params ng]
        if {![string is integer -strict $nf] || $nf < 1} {
            error "$path: device $name of $cell has a garbled ng=$nf"
        }
        dict set devices $name [dict create w [views::um [dict get $params w]] nf $nf]
    }
    if {$found} {
        error "$path: subcircuit $cell has no .ENDS"
    }
    error "$path: no subcircuit $cell"
}

# Differences between a cell's CDL devices and its sizing entries
proc views::check_sizing {cell cdl sizing} {
    if {![dict exists $sizing $cell]} {
        return [list "$cell has no entry in the sizing script"]
    }
    set sizes [dict get $sizing $cell]
    set devices [views::cdl_devices $cdl $cell]
    set problems {}
    foreach name [lsort [dict keys $devices]] {
        if {![dict exists $sizes $name]} {
            lappend problems "$cell/$name is in the schematic but has no size"
            continue
        }
        set drawn [dict get $devices $name]
        set sized [dict get $sizes $name]
        if {abs([dict get $drawn w] - [dict get $sized w]) > 1e-6} {
            lappend problems "$cell/$name is [dict get $drawn w] um wide in the schematic, [dict get $sized w] um in the sizing script"
        }
        if {[dict get $drawn nf] != [dict get $sized nf]} {
            lappend problems "$cell/$name has [dict get $drawn nf] fingers in the schematic, [dict get $sized nf] in the sizing script"
        }
    }
    foreach name [lsort [dict keys $sizes]] {
        if {![dict exists $devices $name]} {
            lappend problems "$cell/$name has a size but no device in the schematic"
        }
    }
    return $problems
}

# One SITE of a LEF file: dict class, symmetry, width, height
proc views::lef_site {path name} {
    set text [views::slurp $path]
    if {![regexp "SITE\\s+$name\\s+(.*?)END\\s+$name" $text -> body]} {
        error "$path: no SITE $name"
    }
    set site [dict create]
    if {![regexp {CLASS\s+(\S+)\s*;} $body -> class]} {error "$path: SITE $name has no CLASS"}
    if {![regexp {SYMMETRY\s+([^;]+);} $body -> symmetry]} {error "$path: SITE $name has no SYMMETRY"}
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]} {error "$path: SITE $name has no SIZE"}
    foreach number [list $width $height] {
        if {![string is double -strict $number]} {error "$path: SITE $name has a garbled SIZE"}
    }
    return [dict create class $class symmetry [string trim $symmetry] width $width height $height]
}

# Size and site of one MACRO of a LEF file: dict width, height, site
proc views::lef_macro {path name} {
    set text [views::slurp $path]
    if {![regexp "MACRO\\s+$name\\s+(.*?)END\\s+$name" $text -> body]} {
        error "$path: no MACRO $name"
    }
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]} {error "$path: MACRO $name has no SIZE"}
    if {![regexp {SITE\s+(\S+)\s*;} $body -> site]} {error "$path: MACRO $name has no SITE"}
    return [dict create width $width height $height site $site]
}
