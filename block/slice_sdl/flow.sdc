# Flow constraints of the SDL adder slice
# No clock is created here, so the flow's repair and clock-tree steps find nothing to change.
