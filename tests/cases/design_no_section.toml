# Design file whose keys stand without the [design] header.

name = "cdn6_n"
kit = "ihp-sg13g2"
polarity = "n"
bits = 6
iin_ua = 10.0
iref_ua = 1.0
vdd = 1.2
out_v = [0.5, 1.0]
dump_v = [0.5, 1.2]
cells = "scaled"
