dfrbp_dice_1 lone hit probe
.lib @KIT@ mos_@PROCESS@
.temp @TEMP@
.include @NETLIST@

* stored is Q after the second load edge, dhit the value D takes at 6 ns
* and clkhit the level CLK keeps from 5.5 ns until the end
.param vdd=@VDD@ stored=@STORED@ dhit=@DHIT@ clkhit=@CLKHIT@

* SUPPLY
Vdd VDD 0 {vdd}
Vss VSS 0 0

* RESET, TWO LOAD EDGES, THEN THE PHASE OF THE HIT
Vreset RESET_B 0 PWL(0 0 1n 0 1.05n {vdd})
Vclk CLK 0 PWL(0 0 2n 0 2.05n {vdd} 3n {vdd} 3.05n 0 4.5n 0 4.55n {vdd} 5.5n {vdd} 5.55n {clkhit*vdd})
Vd D 0 PWL(0 {(1-stored)*vdd} 3.5n {(1-stored)*vdd} 3.55n {stored*vdd} 6n {stored*vdd} 6.05n {dhit*vdd})

X1 @PORTS@ dfrbp_dice_1

* HIT
@HIT@

.tran 1p @STOP@ 0 5p
@MEASURES@
.end
