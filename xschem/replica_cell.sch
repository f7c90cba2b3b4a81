v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPU_L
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
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {off, gate at VDD; kept so the cell is the drawn bitcell} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPD_L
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 0 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {drain and source both at VSS; kept for the drawn geometry} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MAX_L
W=0.42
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
C {devices/lab_pin.sym} -280 -30 0 0 {name=l9 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} -320 0 0 1 {name=l10 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} -280 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {pulls RBL toward the node held at VSS while RWL is high} -240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MPU_R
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
C {devices/lab_pin.sym} 420 -230 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -200 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {drain and source both at VDD; kept for the drawn geometry} 460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MPD_R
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
C {devices/lab_pin.sym} 420 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {off, gate at VSS; kept so the cell is the drawn bitcell} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MAX_R
W=0.42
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
C {devices/lab_pin.sym} 720 -30 0 0 {name=l21 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 680 0 0 1 {name=l22 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 720 30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {loads WBL like an access device; its node is held at VDD, so it never discharges WBL} 760 -20 0 0 0.2 0.2 {}
C {devices/iopin.sym} -500 -300 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -500 -270 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -500 -240 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -500 -210 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -500 -180 0 0 {name=p5 lab=VSS}
