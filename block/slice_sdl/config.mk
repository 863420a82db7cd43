# ORFS configuration of the SDL adder slice
export DESIGN_NAME = slice_sdl
export DESIGN_NICKNAME = slice_sdl

# hand-written netlist, no synthesis
export SYNTH_NETLIST_FILES = $(PROJECT)/block/slice_sdl.v
export SDC_FILE = $(PROJECT)/block/slice_sdl/flow.sdc

# floorplan on the site and track grids: four double rows of 56 sites
export DIE_AREA = 0 0 36.48 42.84
export CORE_AREA = 4.8 7.56 31.68 37.8

include $(PROJECT)/block/flow.mk
