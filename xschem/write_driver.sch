v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MWRB_P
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=WR}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=WR_B}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {weak, so the local WR buffer trips early on the slow shared WR edge; on in standby} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MWRB_N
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
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 sig_type=std_logic lab=WR_B}
C {devices/lab_pin.sym} -20 150 0 1 {name=l6 sig_type=std_logic lab=WR}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {strong pull-down, low trip point; 2.5 fF on WR for each column} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=MWRG_P
W=3.0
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
C {devices/lab_pin.sym} 20 320 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 350 0 1 {name=l10 sig_type=std_logic lab=WR_B}
C {devices/lab_pin.sym} 20 380 0 0 {name=l11 sig_type=std_logic lab=WR_GATE}
C {devices/lab_pin.sym} 20 350 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {raises both 2.5 um stack gates in about 50 ps; off in standby, so L 0.18} 60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MWRG_N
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
C {devices/lab_pin.sym} 20 470 0 0 {name=l13 sig_type=std_logic lab=WR_GATE}
C {devices/lab_pin.sym} -20 500 0 1 {name=l14 sig_type=std_logic lab=WR_B}
C {devices/lab_pin.sym} 20 530 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 500 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {minimum width; the release at clock fall is not critical} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MKEEP_BL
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
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 0 0 1 {name=l18 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {holds BL high while BLB is written low; off in standby, so L 0.18} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MWR_BL
W=2.5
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
C {devices/lab_pin.sym} 820 120 0 0 {name=l21 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 780 150 0 1 {name=l22 sig_type=std_logic lab=WR_GATE}
C {devices/lab_pin.sym} 820 180 0 0 {name=l23 sig_type=std_logic lab=STACK_BL}
C {devices/lab_pin.sym} 820 150 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {stack of two: BL to 50 mV in about 0.15 ns at ss_cold, then follows NBL below ground} 860 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MDATA_BL
W=2.5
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
C {devices/lab_pin.sym} 820 270 0 0 {name=l25 sig_type=std_logic lab=STACK_BL}
C {devices/lab_pin.sym} 780 300 0 1 {name=l26 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 820 330 0 0 {name=l27 sig_type=std_logic lab=NBL}
C {devices/lab_pin.sym} 820 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {data device on the NBL side, so the late WR edge switches the upper device} 860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MKEEP_BLB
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
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l30 sig_type=std_logic lab=BL}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l31 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {matches MKEEP_BL} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MWR_BLB
W=2.5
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
C {devices/lab_pin.sym} 1620 120 0 0 {name=l33 sig_type=std_logic lab=BLB}
C {devices/lab_pin.sym} 1580 150 0 1 {name=l34 sig_type=std_logic lab=WR_GATE}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l35 sig_type=std_logic lab=STACK_BLB}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {matches MWR_BL} 1660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MDATA_BLB
W=2.5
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
C {devices/lab_pin.sym} 1620 270 0 0 {name=l37 sig_type=std_logic lab=STACK_BLB}
C {devices/lab_pin.sym} 1580 300 0 1 {name=l38 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l39 sig_type=std_logic lab=NBL}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {matches MDATA_BL} 1660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=MFOOT
W=5.0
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
C {devices/lab_pin.sym} 2420 120 0 0 {name=l41 sig_type=std_logic lab=NBL}
C {devices/lab_pin.sym} 2380 150 0 1 {name=l42 sig_type=std_logic lab=NBL_HOLD}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {drains the bitline charge shared onto NBL before the kick, a few mV left} 2460 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 400 0 0 {name=CKICK model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 370 0 0 {name=l45 sig_type=std_logic lab=NBL}
C {devices/lab_pin.sym} 2400 430 0 0 {name=l46 sig_type=std_logic lab=KICK}
T {coupling, sized for charge: Ck VDD is twice the fighting pull-up charge at fs_cold; bottom plate on the driven node} 2460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=CBALLAST model=cap_mim_m3_1 W=3.9 L=9.19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l47 sig_type=std_logic lab=NBL}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {ballast sets the ratio: BL about -130 mV at fs_cold, -250 mV at sf_hot on the extracted column; plate reshaped from 6 x 6 um to fit the column} 2460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=MKICKB_P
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
C {devices/lab_pin.sym} 3420 -30 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 0 0 1 {name=l50 sig_type=std_logic lab=NBL_KICK}
C {devices/lab_pin.sym} 3420 30 0 0 {name=l51 sig_type=std_logic lab=KICK_B}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {skewed up to cut the kick delay; off in standby, so L 0.18} 3460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 150 0 0 {name=MKICKB_N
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
C {devices/lab_pin.sym} 3420 120 0 0 {name=l53 sig_type=std_logic lab=KICK_B}
C {devices/lab_pin.sym} 3380 150 0 1 {name=l54 sig_type=std_logic lab=NBL_KICK}
C {devices/lab_pin.sym} 3420 180 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 150 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {minimum width; the kick return at clock fall is not critical} 3460 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 350 0 0 {name=MKICK_P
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 320 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3380 350 0 1 {name=l58 sig_type=std_logic lab=KICK_B}
C {devices/lab_pin.sym} 3420 380 0 0 {name=l59 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 3420 350 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {holds the kick node at VDD; on in standby, so L 0.15} 3460 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 500 0 0 {name=MKICK_N
W=2.0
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
C {devices/lab_pin.sym} 3420 470 0 0 {name=l61 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 3380 500 0 1 {name=l62 sig_type=std_logic lab=KICK_B}
C {devices/lab_pin.sym} 3420 530 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3420 500 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {swings CKICK 80 to 20 percent in about 50 ps at ss_cold} 3460 480 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=D}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=DB}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=WR}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=NBL_HOLD}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=NBL_KICK}
C {devices/iopin.sym} -400 -105 0 0 {name=p10 lab=NBL}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -60 0 0 {name=p9 lab=VSS}
