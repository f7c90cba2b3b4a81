v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -100 40 100 {}
L 4 -60 -80 -40 -80 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=D dir=in}
T {D} -35 -88 0 0 0.15 0.15 {}
L 4 -60 -60 -40 -60 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=TD dir=in}
T {TD} -35 -68 0 0 0.15 0.15 {}
L 4 -60 -40 -40 -40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=TSEL dir=in}
T {TSEL} -35 -48 0 0 0.15 0.15 {}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=OPEN dir=in}
T {OPEN} -35 -28 0 0 0.15 0.15 {}
L 4 60 -80 40 -80 {}
B 5 57.5 -82.5 62.5 -77.5 {name=Q dir=out}
T {Q} 35 -88 0 1 0.15 0.15 {}
L 4 60 -60 40 -60 {}
B 5 57.5 -62.5 62.5 -57.5 {name=QB dir=out}
T {QB} 35 -68 0 1 0.15 0.15 {}
L 4 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
T {VDD} -8 -96 0 0 0.15 0.15 {}
L 4 0 120 0 100 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {VSS} -8 82 0 0 0.15 0.15 {}
T {@name} -40 -135 0 0 0.2 0.2 {}
T {@symname} -40 105 0 0 0.2 0.2 {}
