# cdn6_n's design file at a 0.5 V supply, with OUT and DUMP moved inside it; the limits file's
# corners are all at 1.2 V.

[design]
name = "cdn6_n"
kit = "ihp-sg13g2"
polarity = "n"
bits = 6
iin_ua = 10.0
iref_ua = 1.0
vdd = 0.5
out_v = [0.1, 0.4]
dump_v = [0.1, 0.5]
cells = "scaled"
