# Energy test configuration: two cells, one with a garbled legal expression
[library]
cells = ["cell_a", "cell_b"]

[[cell]]
name = "cell_a"
precharge = "CLKB"
legal = "CLKB | ((AH ^ AL) & (BH ^ BL))"

[[cell]]
name = "cell_b"
legal = CLKB | AH
