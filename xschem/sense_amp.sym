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
L 4 40 -40 60 -40 {}
L 4 -60 0 -40 0 {}
L 4 40 20 60 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=BL dir=inout}
B 5 57.5 -42.5 62.5 -37.5 {name=BLB dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=SAE dir=in}
B 5 57.5 17.5 62.5 22.5 {name=Q dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {BL} -35 -45 0 0 0.15 0.15 {}
T {BLB} 35 -45 0 1 0.15 0.15 {}
T {SAE} -35 -5 0 0 0.15 0.15 {}
T {Q} 35 15 0 1 0.15 0.15 {}
T {VDD} -8 -55 0 0 0.15 0.15 {}
T {VSS} -8 45 0 0 0.15 0.15 {}
T {@name} -40 -95 0 0 0.2 0.2 {}
T {@symname} -40 65 0 0 0.2 0.2 {}
