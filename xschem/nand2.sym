v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -60 40 60 {}
L 4 -60 -40 -40 -40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=A dir=in}
T {A} -35 -48 0 0 0.15 0.15 {}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=B dir=in}
T {B} -35 -28 0 0 0.15 0.15 {}
L 4 60 -40 40 -40 {}
B 5 57.5 -42.5 62.5 -37.5 {name=Y dir=out}
T {Y} 35 -48 0 1 0.15 0.15 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
T {VDD} -8 -56 0 0 0.15 0.15 {}
L 4 0 80 0 60 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VSS} -8 42 0 0 0.15 0.15 {}
T {@name} -40 -95 0 0 0.2 0.2 {}
T {@symname} -40 65 0 0 0.2 0.2 {}
