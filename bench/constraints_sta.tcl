# Setup of an SDL pair in OpenSTA
# usage: sta -no_splash -exit bench/constraints_sta.tcl, with KIT_LIB, SDL_LIB, NETLIST and SDC in the environment
foreach name {KIT_LIB SDL_LIB NETLIST SDC} {
    if {![info exists env($name)] || ![file readable $env($name)]} {
        puts "constraints sta: $name is not set or not readable"
        exit 1
    }
}

# views of the demo
read_liberty $env(KIT_LIB)
read_liberty $env(SDL_LIB)
read_verilog $env(NETLIST)
link_design constraints_demo
read_sdc $env(SDC)

# setup of every rail of the gate to CLKB falling
set worst {}
foreach pin {AH AL BH BL} {
    set paths [find_timing_paths -path_delay max -to [get_pins gate/$pin] -group_path_count 1]
    if {[llength $paths] == 0} {
        puts "constraints sta: no setup check on gate/$pin"
        exit 1
    }
    set slack [get_property [lindex $paths 0] slack]
    puts [format "constraints sta: setup slack at gate/%s %.4f ns" $pin $slack]
    if {$worst eq "" || $slack < $worst} {set worst $slack}
}
report_checks -path_delay max -to [get_pins {gate/AH gate/AL gate/BH gate/BL}] -digits 4

# fail when no rail violates its setup
if {$worst >= 0} {
    puts "constraints sta: no setup violation (worst slack [format %.4f $worst] ns)"
    exit 1
}
puts "constraints sta: setup violated (worst slack [format %.4f $worst] ns)"
