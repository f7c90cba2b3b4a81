v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MP1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -80 0 1 {name=l2 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l3 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {long channel for delay, which also keeps standby leakage low} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN1
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 50 0 0 {name=l5 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -20 80 0 1 {name=l6 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} 20 110 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 80 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {long channel for delay} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -80 0 0 {name=MP2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -80 0 1 {name=l10 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l11 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {long channel for delay} 260 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=MN2
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 50 0 0 {name=l13 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 180 80 0 1 {name=l14 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 220 110 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 80 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {long channel for delay} 260 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=MP3
W=0.42
L=0.7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -110 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -80 0 1 {name=l18 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l19 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {sets the KICK_T delay} 460 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=MN3
W=0.42
L=0.7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 50 0 0 {name=l21 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 380 80 0 1 {name=l22 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 420 110 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 80 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {sets the KICK_T delay} 460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -80 0 0 {name=MP4
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -110 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -80 0 1 {name=l26 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l27 sig_type=std_logic lab=KICK_T}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {tap driver; off in standby, so L 0.18} 660 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=MN4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 50 0 0 {name=l29 sig_type=std_logic lab=KICK_T}
C {devices/lab_pin.sym} 580 80 0 1 {name=l30 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 620 110 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 80 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {tap driver} 660 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -80 0 0 {name=MP5
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -110 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -80 0 1 {name=l34 sig_type=std_logic lab=KICK_T}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l35 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {long channel for delay} 860 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 0 {name=MN5
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 50 0 0 {name=l37 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 780 80 0 1 {name=l38 sig_type=std_logic lab=KICK_T}
C {devices/lab_pin.sym} 820 110 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 80 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {long channel for delay} 860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -80 0 0 {name=MP6
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -110 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -80 0 1 {name=l42 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l43 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} 1020 -80 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {long channel for delay} 1060 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=MN6
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l45 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} 980 80 0 1 {name=l46 sig_type=std_logic lab=s5}
C {devices/lab_pin.sym} 1020 110 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {long channel for delay} 1060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -80 0 0 {name=MP7
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -110 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -80 0 1 {name=l50 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l51 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {long channel for delay} 1260 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 80 0 0 {name=MN7
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l53 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 1180 80 0 1 {name=l54 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} 1220 110 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {long channel for delay} 1260 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -80 0 0 {name=MP8
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -110 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -80 0 1 {name=l58 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l59 sig_type=std_logic lab=SAE_T}
C {devices/lab_pin.sym} 1420 -80 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {tap driver; off in standby, so L 0.18} 1460 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=MN8
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l61 sig_type=std_logic lab=SAE_T}
C {devices/lab_pin.sym} 1380 80 0 1 {name=l62 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 1420 110 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 80 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {tap driver} 1460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MP9
W=0.42
L=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 290 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 320 0 1 {name=l66 sig_type=std_logic lab=SAE_T}
C {devices/lab_pin.sym} 20 350 0 0 {name=l67 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} 20 320 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {long channel for delay} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MN9
W=0.42
L=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 450 0 0 {name=l69 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} -20 480 0 1 {name=l70 sig_type=std_logic lab=SAE_T}
C {devices/lab_pin.sym} 20 510 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 480 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {long channel for delay} 60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 320 0 0 {name=MP10
W=0.42
L=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 290 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 320 0 1 {name=l74 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} 220 350 0 0 {name=l75 sig_type=std_logic lab=s10}
C {devices/lab_pin.sym} 220 320 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {long channel for delay} 260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MN10
W=0.42
L=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 450 0 0 {name=l77 sig_type=std_logic lab=s10}
C {devices/lab_pin.sym} 180 480 0 1 {name=l78 sig_type=std_logic lab=s9}
C {devices/lab_pin.sym} 220 510 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 480 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {long channel for delay} 260 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=MP11
W=0.42
L=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 290 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 320 0 1 {name=l82 sig_type=std_logic lab=s10}
C {devices/lab_pin.sym} 420 350 0 0 {name=l83 sig_type=std_logic lab=s11}
C {devices/lab_pin.sym} 420 320 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {long channel for delay} 460 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=MN11
W=0.42
L=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 450 0 0 {name=l85 sig_type=std_logic lab=s11}
C {devices/lab_pin.sym} 380 480 0 1 {name=l86 sig_type=std_logic lab=s10}
C {devices/lab_pin.sym} 420 510 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 480 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {long channel for delay} 460 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 320 0 0 {name=MP12
W=0.42
L=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 290 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 320 0 1 {name=l90 sig_type=std_logic lab=s11}
C {devices/lab_pin.sym} 620 350 0 0 {name=l91 sig_type=std_logic lab=s12}
C {devices/lab_pin.sym} 620 320 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {sets the RET_T delay} 660 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=MN12
W=0.42
L=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 450 0 0 {name=l93 sig_type=std_logic lab=s12}
C {devices/lab_pin.sym} 580 480 0 1 {name=l94 sig_type=std_logic lab=s11}
C {devices/lab_pin.sym} 620 510 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 480 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {sets the RET_T delay} 660 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 320 0 0 {name=MP13
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 290 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 320 0 1 {name=l98 sig_type=std_logic lab=s12}
C {devices/lab_pin.sym} 820 350 0 0 {name=l99 sig_type=std_logic lab=s13}
C {devices/lab_pin.sym} 820 320 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {restores the edge} 860 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=MN13
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 450 0 0 {name=l101 sig_type=std_logic lab=s13}
C {devices/lab_pin.sym} 780 480 0 1 {name=l102 sig_type=std_logic lab=s12}
C {devices/lab_pin.sym} 820 510 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 480 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {restores the edge} 860 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 320 0 0 {name=MP14
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 320 0 1 {name=l106 sig_type=std_logic lab=s13}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l107 sig_type=std_logic lab=RET_T}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {tap driver; off in standby, so L 0.18} 1060 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 480 0 0 {name=MN14
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l109 sig_type=std_logic lab=RET_T}
C {devices/lab_pin.sym} 980 480 0 1 {name=l110 sig_type=std_logic lab=s13}
C {devices/lab_pin.sym} 1020 510 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {tap driver} 1060 460 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=CLKD}
C {devices/opin.sym} -600 -570 0 0 {name=p2 lab=SAE_T}
C {devices/opin.sym} -600 -540 0 0 {name=p3 lab=KICK_T}
C {devices/opin.sym} -600 -510 0 0 {name=p4 lab=RET_T}
C {devices/iopin.sym} -600 -480 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -600 -450 0 0 {name=p6 lab=VSS}
