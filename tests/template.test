# Template against the site
source [file join [file dirname [info script]] common.tcl]

set site [views::lef_site $root/tech/site.lef DoubleSite]

test site-size {the site is one template site by the template height} -body {
    list [dict get $site width] [dict get $site height]
} -result [list $sdl::site $sdl::height]

test site-class {the site is a symmetric core site} -body {
    list [dict get $site class] [dict get $site symmetry]
} -result {CORE {X Y}}

test site-double {the template is two of the kit's 3.78 um rows} -body {
    expr {$sdl::height == 2 * 3.78}
} -result 1

# Centre y of the strips of one layer
proc centres {layer} {
    set found {}
    foreach {kind y1 y2 reach} $sdl::strips {
        if {$kind eq $layer} {lappend found [format %.3f [expr {($y1 + $y2) / 2.0}]]}
    }
    return $found
}

test rails-centred {VSS, VDD and VSS rails are centred on the row edges} -body {
    centres metal1
} -result [list 0.000 [format %.3f [expr {$sdl::height / 2}]] [format %.3f $sdl::height]]

test rails-width {every rail is 0.44 um wide} -body {
    lsort -unique [lmap {kind y1 y2 reach} $sdl::strips {
        if {$kind ne "metal1"} continue
        format %.2f [expr {$y2 - $y1}]
    }]
} -result 0.44

test taps-under-rails {tap strips lie under the rails of their own supply} -body {
    list [centres psd] [centres nsd]
} -result [list [list 0.000 [format %.3f $sdl::height]] [list [format %.3f [expr {$sdl::height / 2}]]]]

test well-mirrored {the well is mirrored about the VDD rail} -body {
    lassign [lrange $sdl::strips 12 15] layer y1 y2
    list $layer [format %.3f [expr {$y1 + $y2}]]
} -result [list nwell [format %.3f $sdl::height]]

test implants-mirrored {pSD strips are mirrored about the VDD rail} -body {
    set bad {}
    set spans [lmap {y1 y2 reach} $sdl::implants {list $y1 $y2}]
    foreach span $spans {
        lassign $span y1 y2
        set mirror [list [format %.2f [expr {$sdl::height - $y2}]] [format %.2f [expr {$sdl::height - $y1}]]]
        if {[lsearch -exact [lmap s $spans {lmap v $s {format %.2f $v}}] $mirror] < 0} {lappend bad $span}
    }
    set bad
} -result {}

test tap-rows {tap contacts sit on both VSS rails and the VDD rail} -body {
    lmap {layer y} $sdl::taps {format %.2f $y}
} -result [list 0.00 [format %.2f [expr {$sdl::height / 2}]] [format %.2f $sdl::height]]

test sites-exact {a whole number of sites is accepted} -body {
    sdl::sites 4.80
} -result 10

test sites-past {a width just off the site grid is refused} -body {
    sdl::sites 4.81
} -returnCodes error -match glob -result {*not a whole number*}

test sites-zero {a width under one site is refused} -body {
    sdl::sites 0.20
} -returnCodes error -match glob -result {*not a whole number*}

test macros-on-site {every committed abstract sits on the site and fills its height} -body {
    set bad {}
    foreach cell $cells {
        set macro [views::lef_macro $root/cells/$cell/$cell.lef $cell]
        set sites [expr {[dict get $macro width] / $sdl::site}]
        if {[dict get $macro site] ne "DoubleSite"
            || abs([dict get $macro height] - $sdl::height) > 1e-6
            || abs($sites - round($sites)) > 1e-6} {
            lappend bad $cell
        }
    }
    set bad
} -result {}

test lef-missing {a missing LEF file fails} -body {
    views::lef_site $cases/no_such_site.lef DoubleSite
} -returnCodes error -match glob -result {missing file*}

test lef-garbled {a garbled site size fails} -body {
    views::lef_site $cases/site_garbled.lef DoubleSite
} -returnCodes error -match glob -result {*garbled SIZE*}

test lef-no-site {a LEF without the site fails} -body {
    views::lef_site $cases/site_garbled.lef CoreSite
} -returnCodes error -match glob -result {*no SITE CoreSite*}

test macro-no-size {a macro without a size fails} -body {
    views::lef_macro $cases/macro_nosize.lef sdl_and2_1
} -returnCodes error -match glob -result {*has no SIZE*}

cleanupTests
