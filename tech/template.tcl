# Double-height cell template
namespace eval sdl {
    variable height 7.56
    variable site 0.48

    # x origin of the part being drawn, and the suffix of its device names, so that a
    # cell can draw the same frame more than once
    variable ox 0.0
    variable tag ""

    # Full-width strips: layer, y1, y2 and how far past each side they reach
    variable strips {
        metal1 -0.22 0.22 0
        metal1  3.56 4.00 0
        metal1  7.34 7.78 0
        nwell   1.75 5.81 0.24
        psd    -0.15 0.15 0
        nsd     3.63 3.93 0
        psd     7.41 7.71 0
    }

    # Tap contact rows: contact type and centre y; one contact per site
    variable taps {
        psc 0
        nsc 3.78
        psc 7.56
    }

    # pSD strips, which Magic has no paint type for: y1, y2, reach past each side
    variable implants {
        -0.18 0.18 0.07
         1.76 3.60 0.07
         3.96 5.80 0.07
         7.38 7.74 0.07
    }
}

# Paint a box given in microns
proc sdl::rect {layer x1 y1 x2 y2} {
    set x1 [expr {$x1 + $sdl::ox}]
    set x2 [expr {$x2 + $sdl::ox}]
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Number of sites in a width, failing where the width is off the site grid
proc sdl::sites {width} {
    variable site
    set sites [expr {round($width / $site)}]
    if {abs($sites * $site - $width) > 1e-6 || $sites < 1} {
        error "template: width $width is not a whole number of $site um sites"
    }
    return $sites
}

# Draw rails, well, taps and boundary for a cell of the given width
proc sdl::template {width} {
    variable height
    variable site
    variable strips
    variable taps
    variable implants
    variable hints
    set sites [sdl::sites $width]

    # rails, well and tap diffusion
    foreach {layer y1 y2 reach} $strips {
        sdl::rect $layer [expr {-$reach}] $y1 [expr {$width + $reach}] $y2
    }

    # tap contacts on the site grid
    foreach {layer y} $taps {
        for {set k 0} {$k < $sites} {incr k} {
            set x [expr {$site / 2.0 + $site * $k}]
            sdl::rect $layer [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
        }
    }

    # Set pSD last in sdl::abstract, because later paint clears it
    set hints {}
    foreach {y1 y2 reach} $implants {
        lappend hints [expr {-$reach}] $y1 [expr {$width + $reach}] $y2
    }

    # boundary and abutment box
    box 0 0 ${width}um ${height}um
    property FIXED_BBOX [box values]
}
