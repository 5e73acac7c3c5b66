# cdn6_n's design file on a kit that does not exist.

[design]
name = "cdn6_n"
kit = "nokit"
polarity = "n"
bits = 6
iin_ua = 10.0
iref_ua = 1.0           # drawn out of the IREF pin by the host's sink
vdd = 1.2
# The low end is the headroom that the stack of cells below OUT needs at 85 C.
out_v = [0.5, 1.0]
# An unused DUMP is likely to be tied to VDD, so the range runs up to the supply.
dump_v = [0.5, 1.2]
cells = "scaled"        # cell k at the width of cell 5 over 2^(5-k)
