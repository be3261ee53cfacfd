sg13g2_inv_1: supply energy of one rising output into 50 fF

* STANDALONE CORNER
.lib cornerMOSlv.lib mos_tt
.include ../../../build/kit_reference/extracted/sg13g2_inv_1.spice
.param vdd=1.2

* STIMULUS AND LOAD
* A falls once, rail to rail in 75 ps (45 ps from 80 % to 20 %), so the
* output rises once and the supply charges the load and the cell.
Vdd vdd 0 {vdd}
Va a 0 pwl(0 {vdd} 200p {vdd} 275p 0)
Xinv y a vdd 0 sg13g2_inv_1
Cload y 0 50f

.tran 1p 4n

* ENERGY
* Leakage is taken from the settled end and charged over the whole window.
.meas tran charge integ i(Vdd) from=150p to=4n
.meas tran leak avg i(Vdd) from=3.8n to=4n
.meas tran energy_rise_fj param='-vdd*(charge-leak*3.85e-9)*1e15'
.end
