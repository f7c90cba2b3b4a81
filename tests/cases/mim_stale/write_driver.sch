C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 400 0 0 {name=CKICK model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=CBALLAST model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
