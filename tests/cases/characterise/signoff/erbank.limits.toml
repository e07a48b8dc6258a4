kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_025C_0v50"
process = "tt"
vdd = 0.5
temp = 25

[[corner]]
name = "ss_025C_0v50"
process = "ss"
vdd = 0.5
temp = 25
