* inverter, 1.5 um / 3.0 um
.subckt inv_4 A Y VP VN
XN Y A VN VN sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP Y A VP VP sky130_fd_pr__pfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
