* and2: a NAND and an inverter, only its ports matter to the views tests
.subckt and2 A B Y VDD VSS
X0 n1 A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X1 n1 B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X2 n1 A n2 VSS sg13_lv_nmos w=0.5u l=0.13u
X3 n2 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X4 Y n1 VDD VDD sg13_lv_pmos w=0.7u l=0.13u
X5 Y n1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
.ends and2
