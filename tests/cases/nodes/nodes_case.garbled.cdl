.subckt nodes_case D CLK Q VDD VSS
MMN1 m1 D VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MMN2 m2 m1 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MMN3 m3 ck VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MMN4 m4 ckb VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
.param width=0.7
MMP1 ckb CLK VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
MMP2 ck ckb VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
.ends
