kind = "cells"

[[corner]]
name = "tt_025C_5v00"
vdd = 5.0

[[spec]]
name = "swing_low"
max = 1.2

[[spec]]
name = "swing_high"
max = 1.2
