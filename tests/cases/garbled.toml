# Sizing file cut short inside a table header.

[design]
name = "cdn6_n"
kit = "ihp-sg13g2"
polarity = "n"
bits = 6
iin_ua = 10.0
vdd = 1.2

[cell5
name = "cdn6_n_cell5"
