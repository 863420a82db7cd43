# ORFS configuration of the library block
export DESIGN_NAME = library
export DESIGN_NICKNAME = library

# hand-written netlist, no synthesis
export SYNTH_NETLIST_FILES = $(PROJECT)/block/library.v
export SDC_FILE = $(PROJECT)/block/library/flow.sdc

# floorplan on the site and track grids: x in 0.48 um sites, y in 0.42 um tracks
export DIE_AREA = 0 0 43.2 36.54
export CORE_AREA = 4.8 5.04 38.4 31.5

include $(PROJECT)/block/flow.mk
