# Design file whose name string is never closed.

[design]
name = "cdn6_n
kit = "ihp-sg13g2"
