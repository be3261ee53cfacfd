kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "tdc_dly_mismatch"
figure = "tdc_dly_1.mismatch_pct"
max = 3

[[spec]]
name = "tdc_dly_area"
figure = "tdc_dly_1.area_um2"
max = 4.5

[[spec]]
name = "tdc_dly_energy"
figure = "tdc_dly_1.energy_fj"
max = 2

[[spec]]
name = "dco_trim_monotonic"
figure = "dco_stage_1.trim_monotonic"
min = 1
