# Worst SDL path and completion arrivals of the routed library block at one corner
# usage: sta -no_splash -exit block/sta.tcl, with CORNER, KIT_LIB and RESULTS in the environment
set root [file normalize [file dirname [info script]]/..]
set corner $env(CORNER)
set results $env(RESULTS)

# views of the routed block
read_liberty $env(KIT_LIB)
read_liberty $root/lib/sdl_$corner.lib
read_verilog $results/6_final.v
link_design library
read_spef $results/6_final.spef
read_sdc $root/block/library/sta.sdc

# CLK rising, through both completion generators, to the second stage's outputs
report_checks -unconstrained -path_delay max -rise_from [get_ports CLK] \
    -through [get_pins done_b/CMP] -through [get_pins done_x/CMP] \
    -through [get_pins {stage_2/QH stage_2/QL}] \
    -fields {slew cap input_pins} -digits 4

# Report each CMP's fall through each rail that its CMPG monitors, and the latest
# rise at every rail input of the project's cells, for the completion margins
proc arrival_at {path_ends pin} {
    foreach point [get_property $path_ends points] {
        if {[get_full_name [get_property $point pin]] eq $pin} {
            return [format %.4f [get_property $point arrival]]
        }
    }
    error "no path from CLK reaches $pin"
}

puts "\nCompletion arrivals"
foreach cell [get_cells -filter "ref_name =~ sdl_*"] {
    set name [get_full_name $cell]
    foreach pin [get_pins -of_objects $cell -filter "direction == input"] {
        set pin_name [get_full_name $pin]
        if {![string match {*[HL]} [get_property $pin lib_pin_name]]} continue
        set path_ends [find_timing_paths -unconstrained -path_delay max \
            -rise_from [get_ports CLK] -rise_through $pin]
        puts "arrival $pin_name [arrival_at $path_ends $pin_name]"
    }
    if {[get_property $cell ref_name] ne "sdl_cmpg_1"} continue
    foreach rail {QH QL} {
        set path_ends [find_timing_paths -unconstrained -path_delay max -rise_from [get_ports CLK] \
            -rise_through [get_pins $name/$rail] -fall_through [get_pins $name/CMP]]
        puts "completion $name/$rail [arrival_at $path_ends $name/CMP]"
    }
}
