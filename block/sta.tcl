# Worst SDL path of the routed library block at one corner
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
