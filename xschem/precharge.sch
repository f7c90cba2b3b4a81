v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPRE_BL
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=PCH_B}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {restores a 25 fF bitline from -0.2 V in under 1 ns at ss_cold; on in standby, so L 0.15} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPRE_BLB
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 200 0 1 {name=l6 sig_type=std_logic lab=PCH_B}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {matches MPRE_BL} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MEQ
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
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} -20 400 0 1 {name=l10 sig_type=std_logic lab=PCH_B}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {equaliser; minimum width, the precharge devices carry the charge} 60 380 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=PCH_B}
C {devices/iopin.sym} -300 -110 0 0 {name=p4 lab=VDD}
