# Double-height cell template
namespace eval sdl {
    variable height 7.56
    variable site 0.48
}

# Paint a box given in microns
proc sdl::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Draw rails, wells, implants, taps and boundary for a cell of the given width
proc sdl::template {width} {
    variable height
    variable site
    set sites [expr {round($width / $site)}]
    if {abs($sites * $site - $width) > 1e-6 || $sites < 1} {
        error "template: width $width is not a whole number of $site um sites"
    }

    # rails
    sdl::rect metal1 0 -0.22 $width 0.22
    sdl::rect metal1 0 3.56 $width 4.00
    sdl::rect metal1 0 7.34 $width 7.78

    # well under both PMOS bands
    sdl::rect nwell -0.24 1.75 [expr {$width + 0.24}] 5.81

    # tap strips under the rails
    sdl::rect psd 0 -0.15 $width 0.15
    sdl::rect nsd 0 3.63 $width 3.93
    sdl::rect psd 0 7.41 $width 7.71

    # tap contacts on the site grid
    for {set k 0} {$k < $sites} {incr k} {
        set x [expr {0.24 + $site * $k}]
        sdl::rect psc [expr {$x - 0.08}] -0.08 [expr {$x + 0.08}] 0.08
        sdl::rect nsc [expr {$x - 0.08}] 3.70 [expr {$x + 0.08}] 3.86
        sdl::rect psc [expr {$x - 0.08}] 7.48 [expr {$x + 0.08}] 7.64
    }

    # pSD strips; Magic has no implant type, so they go in as mask hints.
    # Later paint in the cell clears hints, so sdl::abstract sets them last.
    variable hints
    set left -0.07
    set right [expr {$width + 0.07}]
    set hints {}
    foreach {y1 y2} {-0.18 0.18 1.76 3.60 3.96 5.80 7.38 7.74} {
        lappend hints $left $y1 $right $y2
    }

    # boundary and abutment box
    box 0 0 ${width}um ${height}um
    property FIXED_BBOX [box values]
}
