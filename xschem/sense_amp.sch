v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MTAIL
W=3.0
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
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 300 0 1 {name=l2 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {wide tail for a fast first decision; 6 fF on SAE for each column} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MIN_L
W=1.68
L=0.25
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
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 sig_type=std_logic lab=DRAIN_L}
C {devices/lab_pin.sym} -20 150 0 1 {name=l6 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {input pair, 0.42 um2 for matching: offset sigma about 22 mV, 120 mV split budget} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=MIN_R
W=1.68
L=0.25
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
C {devices/lab_pin.sym} 720 120 0 0 {name=l9 sig_type=std_logic lab=DRAIN_R}
C {devices/lab_pin.sym} 680 150 0 1 {name=l10 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 720 180 0 0 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 720 150 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {matches MIN_L} 760 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MLATCH_NL
W=1.5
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l13 sig_type=std_logic lab=OUT_L}
C {devices/lab_pin.sym} -20 0 0 1 {name=l14 sig_type=std_logic lab=OUT_R}
C {devices/lab_pin.sym} 20 30 0 0 {name=l15 sig_type=std_logic lab=DRAIN_L}
C {devices/lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {regeneration; wider than the load PMOS for a fast fall} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MLATCH_NR
W=1.5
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
C {devices/lab_pin.sym} 720 -30 0 0 {name=l17 sig_type=std_logic lab=OUT_R}
C {devices/lab_pin.sym} 680 0 0 1 {name=l18 sig_type=std_logic lab=OUT_L}
C {devices/lab_pin.sym} 720 30 0 0 {name=l19 sig_type=std_logic lab=DRAIN_R}
C {devices/lab_pin.sym} 720 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {matches MLATCH_NL} 760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MLATCH_PL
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
C {devices/lab_pin.sym} 20 -180 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -150 0 1 {name=l22 sig_type=std_logic lab=OUT_R}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l23 sig_type=std_logic lab=OUT_L}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {holds the high output after the decision; off in standby, so L 0.18} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=MLATCH_PR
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
C {devices/lab_pin.sym} 720 -180 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -150 0 1 {name=l26 sig_type=std_logic lab=OUT_L}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l27 sig_type=std_logic lab=OUT_R}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {matches MLATCH_PL} 760 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=MRESET_L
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -180 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -150 0 1 {name=l30 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l31 sig_type=std_logic lab=OUT_L}
C {devices/lab_pin.sym} 1420 -150 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {output reset while SAE is low; on in standby, so L 0.15} 1460 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MRESET_R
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l34 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l35 sig_type=std_logic lab=OUT_R}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {matches MRESET_L} 1460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 150 0 0 {name=MRESET_DL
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 150 0 1 {name=l38 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l39 sig_type=std_logic lab=DRAIN_L}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {resets the drain nodes too, so no charge from the last decision is left} 1460 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MRESET_DR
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 300 0 1 {name=l42 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l43 sig_type=std_logic lab=DRAIN_R}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {matches MRESET_DL} 1460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -150 0 0 {name=MSET_P
W=1.26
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
C {devices/lab_pin.sym} 2120 -180 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 -150 0 1 {name=l46 sig_type=std_logic lab=OUT_L}
C {devices/lab_pin.sym} 2120 -120 0 0 {name=l47 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 2120 -150 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {sets the output latch when OUT_L falls; off in standby, so L 0.18} 2160 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MSET_PF
W=1.26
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
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 0 0 1 {name=l50 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l51 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {feedback; either latch state holds in standby, so L 0.18} 2160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=MSET_NF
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
C {devices/lab_pin.sym} 2120 120 0 0 {name=l53 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 2080 150 0 1 {name=l54 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 2120 180 0 0 {name=l55 sig_type=std_logic lab=STACK_QI}
C {devices/lab_pin.sym} 2120 150 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {feedback on top} 2160 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MSET_N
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
C {devices/lab_pin.sym} 2120 270 0 0 {name=l57 sig_type=std_logic lab=STACK_QI}
C {devices/lab_pin.sym} 2080 300 0 1 {name=l58 sig_type=std_logic lab=OUT_L}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {OUT_L on the grounded device, so its load does not depend on the stored bit; a state-dependent load biased the decision} 2160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -150 0 0 {name=MCLR_P
W=1.26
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
C {devices/lab_pin.sym} 2820 -180 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 -150 0 1 {name=l62 sig_type=std_logic lab=OUT_R}
C {devices/lab_pin.sym} 2820 -120 0 0 {name=l63 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 2820 -150 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {matches MSET_P} 2860 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MCLR_PF
W=1.26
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
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 0 0 1 {name=l66 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l67 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {matches MSET_PF} 2860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 150 0 0 {name=MCLR_NF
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
C {devices/lab_pin.sym} 2820 120 0 0 {name=l69 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 2780 150 0 1 {name=l70 sig_type=std_logic lab=QI}
C {devices/lab_pin.sym} 2820 180 0 0 {name=l71 sig_type=std_logic lab=STACK_QN}
C {devices/lab_pin.sym} 2820 150 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {matches MSET_NF} 2860 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MCLR_N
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
C {devices/lab_pin.sym} 2820 270 0 0 {name=l73 sig_type=std_logic lab=STACK_QN}
C {devices/lab_pin.sym} 2780 300 0 1 {name=l74 sig_type=std_logic lab=OUT_R}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {matches MSET_N} 2860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MQ_P
W=2.0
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
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3480 0 0 1 {name=l78 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l79 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {drives a kit inv_1 and 10 fF; Q may hold 0 in standby, so L 0.18} 3560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 150 0 0 {name=MQ_N
W=1.0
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
C {devices/lab_pin.sym} 3520 120 0 0 {name=l81 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 3480 150 0 1 {name=l82 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 3520 180 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 150 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {balanced with MQ_P for equal edges} 3560 130 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
