.subckt nodes_case D CLK Q VDD VSS
MMN1 m1 D VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
