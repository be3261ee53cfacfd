** nodes_case test netlist
.subckt nodes_case D CLK
+ Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MMN1 m1 D VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MMN2 m2 m1 VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MMN3 m3 ck
+ VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MMN4 m4 ckb VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
MMP1 ckb CLK VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
MMP2 ck ckb VDD VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
.ends

.subckt other m9 ckx
MMN1 m9 ckx VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
.ends
