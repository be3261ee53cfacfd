v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 -20 40 20 {lab=Y}
N 40 0 120 0 {lab=Y}
N 0 -50 0 50 {lab=A}
N -80 0 0 0 {lab=A}
N 40 -120 40 -80 {lab=VDD}
N 40 -50 60 -50 {lab=VDD}
N 60 -120 60 -50 {lab=VDD}
N 40 80 40 120 {lab=VSS}
N 40 50 60 50 {lab=VSS}
N 60 50 60 120 {lab=VSS}
N -80 120 60 120 {lab=VSS}
N 220 -50 180 -50 {lab=Y}
N 260 -80 260 -100 {lab=T0}
N 260 -20 260 0 {lab=T0}
N 260 -50 300 -50 {lab=VDD}
N 300 -120 300 -50 {lab=VDD}
N 380 -50 340 -50 {lab=Y}
N 420 -80 420 -100 {lab=T1}
N 420 -20 420 0 {lab=T1}
N 420 -50 460 -50 {lab=VDD}
N 460 -120 460 -50 {lab=VDD}
N 540 -50 500 -50 {lab=Y}
N 580 -80 580 -100 {lab=T2}
N 580 -20 580 0 {lab=T2}
N 580 -50 620 -50 {lab=VDD}
N 620 -120 620 -50 {lab=VDD}
N -80 -120 620 -120 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -50 0 0 {name=MP1
l="tcleval([timecell_size MP1 l])"
w="tcleval([timecell_size MP1 w])"
ng="tcleval([timecell_size MP1 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 50 0 0 {name=MN1
l="tcleval([timecell_size MN1 l])"
w="tcleval([timecell_size MN1 w])"
ng="tcleval([timecell_size MN1 ng])"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -50 0 0 {name=MV0
l="tcleval([timecell_size MV0 l])"
w="tcleval([timecell_size MV0 w])"
ng="tcleval([timecell_size MV0 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -50 0 0 {name=MV1
l="tcleval([timecell_size MV1 l])"
w="tcleval([timecell_size MV1 w])"
ng="tcleval([timecell_size MV1 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -50 0 0 {name=MV2
l="tcleval([timecell_size MV2 l])"
w="tcleval([timecell_size MV2 w])"
ng="tcleval([timecell_size MV2 ng])"
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -50 0 0 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} 260 -100 0 0 {name=l2 sig_type=std_logic lab=T0}
C {lab_pin.sym} 260 0 0 0 {name=l3 sig_type=std_logic lab=T0}
C {lab_pin.sym} 340 -50 0 0 {name=l4 sig_type=std_logic lab=Y}
C {lab_pin.sym} 420 -100 0 0 {name=l5 sig_type=std_logic lab=T1}
C {lab_pin.sym} 420 0 0 0 {name=l6 sig_type=std_logic lab=T1}
C {lab_pin.sym} 500 -50 0 0 {name=l7 sig_type=std_logic lab=Y}
C {lab_pin.sym} 580 -100 0 0 {name=l8 sig_type=std_logic lab=T2}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=T2}
C {ipin.sym} -80 0 0 0 {name=p1 lab=A}
C {ipin.sym} -80 180 0 0 {name=p2 lab=T0}
C {ipin.sym} -80 220 0 0 {name=p3 lab=T1}
C {ipin.sym} -80 260 0 0 {name=p4 lab=T2}
C {opin.sym} 120 0 0 0 {name=p5 lab=Y}
C {iopin.sym} -80 -120 0 1 {name=p6 lab=VDD}
C {iopin.sym} -80 120 0 1 {name=p7 lab=VSS}
