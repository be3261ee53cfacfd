v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -50 50 -50 {}
L 4 50 -50 50 50 {}
L 4 50 50 -50 50 {}
L 4 -50 50 -50 -50 {}
L 4 -70 -20 -50 -20 {}
L 4 -70 0 -50 0 {}
L 4 -70 20 -50 20 {}
L 4 50 -20 70 -20 {}
L 4 50 20 70 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -50 -6 -42 0 {}
L 4 -42 0 -50 6 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=CLK dir=in}
B 5 -72.5 -22.5 -67.5 -17.5 {name=D dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=RESET_B dir=in}
B 5 67.5 -22.5 72.5 -17.5 {name=Q dir=out}
B 5 67.5 17.5 72.5 22.5 {name=Q_N dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} -40 -46 0 0 0.2 0.2 {}
T {@name} 55 -62 0 0 0.2 0.2 {}
T {D} -45 -26 0 0 0.15 0.15 {}
T {CLK} -38 -6 0 0 0.15 0.15 {}
T {RESET_B} -45 14 0 0 0.15 0.15 {}
T {Q} 45 -26 0 1 0.15 0.15 {}
T {Q_N} 45 14 0 1 0.15 0.15 {}
