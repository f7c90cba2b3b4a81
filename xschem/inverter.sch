v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -110 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -80 0 1 {name=l2 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l3 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {drives four NAND3 inputs and the predecode wire; address state is arbitrary in standby, so L 0.18} 60 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M2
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
C {devices/lab_pin.sym} 20 50 0 0 {name=l5 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -20 80 0 1 {name=l6 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 110 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 80 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {half the pull-up width} 60 60 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -600 0 0 {name=p1 lab=A}
C {devices/opin.sym} -600 -570 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -600 -540 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -600 -510 0 0 {name=p4 lab=VSS}
