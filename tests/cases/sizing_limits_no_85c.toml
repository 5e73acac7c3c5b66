# Corners of cdn6_n with none at 85 C.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "tt_0"
process = "tt"
vdd = 1.2
temp = 0
