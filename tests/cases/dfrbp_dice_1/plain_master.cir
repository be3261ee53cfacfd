* Stand-in for the probe tests, not a cell: dfrbp_dice_1 with the master's
* cross-coupling cut so that m1 and m2 form a plain latch. The PMOS of m1
* is gated by m2 instead of m4 and the NMOS of m2 by m1 instead of m3, so a
* lone hit on m1 or m2 while the master holds flips it.
.subckt dfrbp_dice_1 CLK D RESET_B Q Q_N VDD VSS
* master node 1
* data gate dn1 = !(D & RESET_B)
XMND1A dn1 D dns1 VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMND1B dns1 RESET_B VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMPD1A dn1 D VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMPD1B dn1 RESET_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMNCM1 ckm1 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMPCM1 ckm1 CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMNWM1A m1 ckm1 nwm1 VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNWM1B nwm1 dn1 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMPWM1A m1 CLK pwm1 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMPWM1B pwm1 dn1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMNM1 m1 m2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMPM1 m1 m2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* master node 2
* data gate dn2 = !(D & RESET_B)
XMND2A dn2 D dns2 VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMND2B dns2 RESET_B VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMPD2A dn2 D VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMPD2B dn2 RESET_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMNDR2 dr2 dn2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMPDR2 dr2 dn2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMNCM2 ckm2 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMPCM2 ckm2 CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMNWM2A m2 ckm2 nwm2 VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNWM2B nwm2 dr2 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMPWM2A m2 CLK pwm2 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMPWM2B pwm2 dr2 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMNM2 m2 m1 rm2 VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNRM2 rm2 RESET_B VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMPM2 m2 m1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMPRM2 m2 RESET_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* master node 3
* data gate dn3 = !(D & RESET_B)
XMND3A dn3 D dns3 VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMND3B dns3 RESET_B VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMPD3A dn3 D VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMPD3B dn3 RESET_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMNCM3 ckm3 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMPCM3 ckm3 CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMNWM3A m3 ckm3 nwm3 VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNWM3B nwm3 dn3 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMPWM3A m3 CLK pwm3 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMPWM3B pwm3 dn3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMNM3 m3 m4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMPM3 m3 m2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* master node 4
* data gate dn4 = !(D & RESET_B)
XMND4A dn4 D dns4 VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMND4B dns4 RESET_B VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMPD4A dn4 D VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMPD4B dn4 RESET_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMNDR4 dr4 dn4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMPDR4 dr4 dn4 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMNCM4 ckm4 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMPCM4 ckm4 CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMNWM4A m4 ckm4 nwm4 VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNWM4B nwm4 dr4 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMPWM4A m4 CLK pwm4 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMPWM4B pwm4 dr4 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMNM4 m4 m1 rm4 VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNRM4 rm4 RESET_B VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMPM4 m4 m3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMPRM4 m4 RESET_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* slave node 1
XMNCS1 cks1 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMPCS1 cks1 CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMNWS1A s1 CLK nws1 VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNWS1B nws1 sr1 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMPWS1A s1 cks1 pws1 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMPWS1B pws1 sr1 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMNS1 s1 s2 rs1 VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNRS1 rs1 RESET_B VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMPS1 s1 s4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMPRS1 s1 RESET_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* slave node 2
XMNSR1 sr1 m4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMPSR1 sr1 m4 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMNCS2 cks2 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMPCS2 cks2 CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMNWS2A s2 CLK nws2 VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNWS2B nws2 m4 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMPWS2A s2 cks2 pws2 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMPWS2B pws2 m4 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMNS2 s2 s3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMPS2 s2 s1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* slave node 3
XMNCS3 cks3 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMPCS3 cks3 CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMNWS3A s3 CLK nws3 VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNWS3B nws3 sr3 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMPWS3A s3 cks3 pws3 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMPWS3B pws3 sr3 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMNS3 s3 s4 rs3 VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNRS3 rs3 RESET_B VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMPS3 s3 s2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMPRS3 s3 RESET_B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* slave node 4
XMNSR3 sr3 m4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMPSR3 sr3 m4 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMNCS4 cks4 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMPCS4 cks4 CLK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
XMNWS4A s4 CLK nws4 VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMNWS4B nws4 m4 VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
XMPWS4A s4 cks4 pws4 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMPWS4B pws4 m4 VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XMNS4 s4 s1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMPS4 s4 s3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* outputs
XMNQ Q s1 VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=2
XMPQ Q s1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
XMNQN Q_N s4 VSS VSS sg13_lv_nmos w=0.72u l=0.13u ng=2
XMPQN Q_N s4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2
.ends
