# Flow constraints of the library block
# No clock is created here, so the flow's repair and clock-tree steps find nothing to change.
# The block is timed by block/sta.tcl with block/library/sta.sdc.
