v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -80 0 0 {name=MPS
W=0.42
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
C {devices/lab_pin.sym} -380 -110 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -420 -80 0 1 {name=l2 sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} -380 -50 0 0 {name=l3 sig_type=std_logic lab=TSELB}
C {devices/lab_pin.sym} -380 -80 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {every state is arbitrary in standby, so every PMOS has L 0.18} -340 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 80 0 0 {name=MNS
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
C {devices/lab_pin.sym} -380 50 0 0 {name=l5 sig_type=std_logic lab=TSELB}
C {devices/lab_pin.sym} -420 80 0 1 {name=l6 sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} -380 110 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 80 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {minimum} -340 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -80 0 0 {name=MPO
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
C {devices/lab_pin.sym} -180 -110 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -220 -80 0 1 {name=l10 sig_type=std_logic lab=OPEN}
C {devices/lab_pin.sym} -180 -50 0 0 {name=l11 sig_type=std_logic lab=OPENB}
C {devices/lab_pin.sym} -180 -80 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {closes the input gate's PMOS soon after OPEN falls} -140 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 80 0 0 {name=MNO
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
C {devices/lab_pin.sym} -180 50 0 0 {name=l13 sig_type=std_logic lab=OPENB}
C {devices/lab_pin.sym} -220 80 0 1 {name=l14 sig_type=std_logic lab=OPEN}
C {devices/lab_pin.sym} -180 110 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 80 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {minimum} -140 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPD1
W=1.68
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
C {devices/lab_pin.sym} 20 -230 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 1 {name=l18 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l19 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {two in series, wide because the input gate and the storage node load M} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MPD2
W=1.68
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
C {devices/lab_pin.sym} 20 -110 0 0 {name=l21 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -20 -80 0 1 {name=l22 sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l23 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {two in series} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MND2
W=0.84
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
C {devices/lab_pin.sym} 20 50 0 0 {name=l25 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} -20 80 0 1 {name=l26 sig_type=std_logic lab=TSELB}
C {devices/lab_pin.sym} 20 110 0 0 {name=l27 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 20 80 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {two in series} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MND1
W=0.84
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
C {devices/lab_pin.sym} 20 170 0 0 {name=l29 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} -20 200 0 1 {name=l30 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 230 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {two in series} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPT1
W=1.68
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
C {devices/lab_pin.sym} 220 -230 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -200 0 1 {name=l34 sig_type=std_logic lab=TD}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l35 sig_type=std_logic lab=pt}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {two in series, as the D path} 260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -80 0 0 {name=MPT2
W=1.68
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
C {devices/lab_pin.sym} 220 -110 0 0 {name=l37 sig_type=std_logic lab=pt}
C {devices/lab_pin.sym} 180 -80 0 1 {name=l38 sig_type=std_logic lab=TSELB}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l39 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {two in series} 260 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=MNT2
W=0.84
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
C {devices/lab_pin.sym} 220 50 0 0 {name=l41 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 180 80 0 1 {name=l42 sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 220 110 0 0 {name=l43 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 220 80 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {two in series} 260 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNT1
W=0.84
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
C {devices/lab_pin.sym} 220 170 0 0 {name=l45 sig_type=std_logic lab=nt}
C {devices/lab_pin.sym} 180 200 0 1 {name=l46 sig_type=std_logic lab=TD}
C {devices/lab_pin.sym} 220 230 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {two in series} 260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=MNG
W=0.84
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
C {devices/lab_pin.sym} 420 50 0 0 {name=l49 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 380 80 0 1 {name=l50 sig_type=std_logic lab=OPEN}
C {devices/lab_pin.sym} 420 110 0 0 {name=l51 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 420 80 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {sets the setup time with the mux} 460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=MPG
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
C {devices/lab_pin.sym} 420 -110 0 0 {name=l53 sig_type=std_logic lab=M}
C {devices/lab_pin.sym} 380 -80 0 1 {name=l54 sig_type=std_logic lab=OPENB}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l55 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {passes the rising edge} 460 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -80 0 0 {name=MPX
W=0.42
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
C {devices/lab_pin.sym} 620 -110 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -80 0 1 {name=l58 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l59 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {minimum} 660 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=MNX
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
C {devices/lab_pin.sym} 620 50 0 0 {name=l61 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 580 80 0 1 {name=l62 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 620 110 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 80 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {minimum} 660 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MPF1
W=0.42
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
C {devices/lab_pin.sym} 820 -230 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l66 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l67 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {keeper, on only while OPEN is low} 860 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -80 0 0 {name=MPF2
W=0.42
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
C {devices/lab_pin.sym} 820 -110 0 0 {name=l69 sig_type=std_logic lab=pf}
C {devices/lab_pin.sym} 780 -80 0 1 {name=l70 sig_type=std_logic lab=OPEN}
C {devices/lab_pin.sym} 820 -50 0 0 {name=l71 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {keeper} 860 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 0 {name=MNF2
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
C {devices/lab_pin.sym} 820 50 0 0 {name=l73 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 780 80 0 1 {name=l74 sig_type=std_logic lab=OPENB}
C {devices/lab_pin.sym} 820 110 0 0 {name=l75 sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} 820 80 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {keeper} 860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNF1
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
C {devices/lab_pin.sym} 820 170 0 0 {name=l77 sig_type=std_logic lab=nf}
C {devices/lab_pin.sym} 780 200 0 1 {name=l78 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 820 230 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 200 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {keeper} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -80 0 0 {name=MPQ
W=1.68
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
C {devices/lab_pin.sym} 1020 -110 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -80 0 1 {name=l82 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=l83 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1020 -80 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {two predecode NAND2 inputs or one write driver data gate, plus wire} 1060 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=MNQ
W=0.84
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
C {devices/lab_pin.sym} 1020 50 0 0 {name=l85 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 980 80 0 1 {name=l86 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1020 110 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {half the pull-up width} 1060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -80 0 0 {name=MPQB
W=1.68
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
C {devices/lab_pin.sym} 1220 -110 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -80 0 1 {name=l90 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l91 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {as Q} 1260 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 80 0 0 {name=MNQB
W=0.84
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
C {devices/lab_pin.sym} 1220 50 0 0 {name=l93 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1180 80 0 1 {name=l94 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1220 110 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {as Q} 1260 60 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -600 -570 0 0 {name=p2 lab=TD}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=TSEL}
C {devices/ipin.sym} -600 -510 0 0 {name=p4 lab=OPEN}
C {devices/opin.sym} -600 -480 0 0 {name=p5 lab=Q}
C {devices/opin.sym} -600 -450 0 0 {name=p6 lab=QB}
C {devices/iopin.sym} -600 -420 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -600 -390 0 0 {name=p8 lab=VSS}
