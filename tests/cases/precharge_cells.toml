# Cell entries for the legal-expression reader
[[cell]]
name = "cell_a"
precharge = "CLKB"
legal = "CLKB | (AH ^ AL)"

[[cell]]
name = "cell_b"
precharge = "CLKB"

[[cell]]
name = "cell_c"
legal = "CLKB | (AH ^ AL)"

[[cell]]
name = "cell_c"
legal = "CLKB"

[[bench]]
name = "cell_a"
legal = "not a cell"
