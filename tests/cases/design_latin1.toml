# Design file with a comment in Latin-1, which is not UTF-8.

[design]
name = "cdn6_n"
kit = "ihp-sg13g2"
polarity = "n"
bits = 6
iin_ua = 10.0
iref_ua = 1.0           # 1 µA
vdd = 1.2
out_v = [0.5, 1.0]
dump_v = [0.5, 1.2]
cells = "scaled"
