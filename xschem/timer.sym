v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -80 40 80 {}
L 4 -60 -60 -40 -60 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=CLKD dir=in}
T {CLKD} -35 -68 0 0 0.15 0.15 {}
L 4 60 -60 40 -60 {}
B 5 57.5 -62.5 62.5 -57.5 {name=SAE_T dir=out}
T {SAE_T} 35 -68 0 1 0.15 0.15 {}
L 4 60 -40 40 -40 {}
B 5 57.5 -42.5 62.5 -37.5 {name=KICK_T dir=out}
T {KICK_T} 35 -48 0 1 0.15 0.15 {}
L 4 60 -20 40 -20 {}
B 5 57.5 -22.5 62.5 -17.5 {name=RET_T dir=out}
T {RET_T} 35 -28 0 1 0.15 0.15 {}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
T {VDD} -8 -76 0 0 0.15 0.15 {}
L 4 0 100 0 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VSS} -8 62 0 0 0.15 0.15 {}
T {@name} -40 -115 0 0 0.2 0.2 {}
T {@symname} -40 85 0 0 0.2 0.2 {}
