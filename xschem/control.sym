v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -180 40 180 {}
L 4 -60 -160 -40 -160 {}
B 5 -62.5 -162.5 -57.5 -157.5 {name=CLK dir=in}
T {CLK} -35 -168 0 0 0.15 0.15 {}
L 4 -60 -140 -40 -140 {}
B 5 -62.5 -142.5 -57.5 -137.5 {name=CEN dir=in}
T {CEN} -35 -148 0 0 0.15 0.15 {}
L 4 -60 -120 -40 -120 {}
B 5 -62.5 -122.5 -57.5 -117.5 {name=WEN dir=in}
T {WEN} -35 -128 0 0 0.15 0.15 {}
L 4 -60 -100 -40 -100 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=NBL_DIS dir=in}
T {NBL_DIS} -35 -108 0 0 0.15 0.15 {}
L 4 -60 -80 -40 -80 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=SAE_T dir=in}
T {SAE_T} -35 -88 0 0 0.15 0.15 {}
L 4 -60 -60 -40 -60 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=KICK_T dir=in}
T {KICK_T} -35 -68 0 0 0.15 0.15 {}
L 4 -60 -40 -40 -40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=RET_T dir=in}
T {RET_T} -35 -48 0 0 0.15 0.15 {}
L 4 60 -160 40 -160 {}
B 5 57.5 -162.5 62.5 -157.5 {name=CLKD dir=out}
T {CLKD} 35 -168 0 1 0.15 0.15 {}
L 4 60 -140 40 -140 {}
B 5 57.5 -142.5 62.5 -137.5 {name=PCH_B dir=out}
T {PCH_B} 35 -148 0 1 0.15 0.15 {}
L 4 60 -120 40 -120 {}
B 5 57.5 -122.5 62.5 -117.5 {name=WL_EN dir=out}
T {WL_EN} 35 -128 0 1 0.15 0.15 {}
L 4 60 -100 40 -100 {}
B 5 57.5 -102.5 62.5 -97.5 {name=SAE dir=out}
T {SAE} 35 -108 0 1 0.15 0.15 {}
L 4 60 -80 40 -80 {}
B 5 57.5 -82.5 62.5 -77.5 {name=WR dir=out}
T {WR} 35 -88 0 1 0.15 0.15 {}
L 4 60 -60 40 -60 {}
B 5 57.5 -62.5 62.5 -57.5 {name=NBL_HOLD dir=out}
T {NBL_HOLD} 35 -68 0 1 0.15 0.15 {}
L 4 60 -40 40 -40 {}
B 5 57.5 -42.5 62.5 -37.5 {name=NBL_KICK dir=out}
T {NBL_KICK} 35 -48 0 1 0.15 0.15 {}
L 4 60 -20 40 -20 {}
B 5 57.5 -22.5 62.5 -17.5 {name=OPEN dir=out}
T {OPEN} 35 -28 0 1 0.15 0.15 {}
L 4 0 -200 0 -180 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
T {VDD} -8 -176 0 0 0.15 0.15 {}
L 4 0 200 0 180 {}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
T {VSS} -8 162 0 0 0.15 0.15 {}
T {@name} -40 -215 0 0 0.2 0.2 {}
T {@symname} -40 185 0 0 0.2 0.2 {}
