v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 60 0 80 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=T0 dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=T1 dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=T2 dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -30 -32 0 0 0.2 0.2 {}
T {@name} 45 -52 0 0 0.2 0.2 {}
T {A} -35 -26 0 0 0.15 0.15 {}
T {T0} -35 -6 0 0 0.15 0.15 {}
T {T1} -35 14 0 0 0.15 0.15 {}
T {T2} -35 34 0 0 0.15 0.15 {}
T {Y} 25 -6 0 0 0.15 0.15 {}
