# Test input: corners for the unresolved check, one of them garbled in each way
kind = "cells"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125

[[corner]]
name = "twice_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "twice_1p20V_25C"
process = "tt"
vdd = 1.3
temp = 25

[[corner]]
name = "nokit_1p20V_25C"
process = "nokit"
vdd = 1.2
temp = 25

[[corner]]
name = "volts_1p20V_25C"
process = "tt"
vdd = "1.2V"
temp = 25

[[spec]]
name = "unresolved_early"
figure = "unresolved.wrong_rail_early400"
max = 0.1
