leakage of dfrbp_dice_1 from its operating point

* STANDALONE CORNER
.lib cornerMOSlv.lib mos_tt
.include ../../../build/extracted/dfrbp_dice_1.spice
.param vdd=1.2

* A second method for the bench's leakage: one DC operating point, each
* register in its state by .nodeset, which the test adds from the storage
* list (the bench holds the nodes with .ic and reads a transient at 0.5 ns).
* CLK low, RESET_B high, D equal to Q; xlk0 holds Q = 0, xlk1 Q = 1.
Vlk0 vlk0 0 {vdd}
Vlk1 vlk1 0 {vdd}
Vhigh high 0 {vdd}
Xlk0 0 0 high qlk0 qnlk0 vlk0 0 dfrbp_dice_1
Xlk1 0 high high qlk1 qnlk1 vlk1 0 dfrbp_dice_1

.control
op
print i(vlk0) i(vlk1) v(qlk0) v(qlk1)
.endc

.end
