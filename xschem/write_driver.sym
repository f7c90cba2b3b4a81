v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -100 60 100 {}
L 4 -80 -80 -60 -80 {}
L 4 60 -80 80 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 40 80 40 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=BL dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=BLB dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=D dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=DB dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=WR dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=NBL_HOLD dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=NBL_KICK dir=in}
B 5 77.5 37.5 82.5 42.5 {name=NBL dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {BL} -55 -85 0 0 0.15 0.15 {}
T {BLB} 55 -85 0 1 0.15 0.15 {}
T {D} -55 -45 0 0 0.15 0.15 {}
T {DB} -55 -25 0 0 0.15 0.15 {}
T {WR} -55 -5 0 0 0.15 0.15 {}
T {NBL_HOLD} -55 15 0 0 0.15 0.15 {}
T {NBL_KICK} -55 35 0 0 0.15 0.15 {}
T {NBL} 55 35 0 1 0.15 0.15 {}
T {VDD} -8 -95 0 0 0.15 0.15 {}
T {VSS} -8 85 0 0 0.15 0.15 {}
T {@name} -60 -135 0 0 0.2 0.2 {}
T {@symname} -60 105 0 0 0.2 0.2 {}
