# ORFS settings shared by the project's blocks
export PLATFORM = ihp-sg13g2

# the project's cells beside the kit's
export ADDITIONAL_LEFS = $(PROJECT)/build/block/sdl_cells.lef
export ADDITIONAL_TYP_LIBS = $(PROJECT)/lib/sdl_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT)/lib/sdl_slow_1p08V_125C.lib
export ADDITIONAL_GDS = $(wildcard $(PROJECT)/build/gds/sdl_*.gds)
export ADDITIONAL_SITES = DoubleSite

# tracks and power grid on the double-height rows
export MAKE_TRACKS = $(PROJECT)/block/make_tracks.tcl
export PDN_TCL = $(PROJECT)/block/pdn.tcl
export PLACE_DENSITY = 0.70

# fill cells only: the decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# keep the netlist as written: no port buffers, no repair, no clock tree, no antenna diodes
export DONT_BUFFER_PORTS = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export REMOVE_ABC_BUFFERS = 0
export SKIP_LAST_GASP = 1
export SKIP_ANTENNA_REPAIR = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
