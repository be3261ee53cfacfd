* diffusion kinds: nonly has NMOS drains only, ponly PMOS only, mixed both, gate only gates
.subckt kinds_case IN OUT VDD VSS
X1 nonly gate VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MM2 ponly gate VDD VDD sg13_lv_pmos w=0.3u l=0.13u m=1
X3 mixed IN
+ VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X4 VDD IN mixed VDD sg13_lv_pmos w=0.3u l=0.13u
X5 OUT nonly VSS sg13_lv_nmos w=0.3u l=0.13u
C1 gate VSS 1f
.ends
.subckt other A B
X1 A gate B B sg13_lv_pmos w=0.3u l=0.13u
.ends
