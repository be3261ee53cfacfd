kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
