# Corners of cdn6_n with ss at 85 C but no tt corner there, where the trim is centred.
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

[[corner]]
name = "ss_85"
process = "ss"
vdd = 1.2
temp = 85
