* inverter, 3.0 um / 6.0 um
.subckt inv_8 A Y VP VN
XN Y A VN VN sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP Y A VP VP sky130_fd_pr__pfet_01v8 W=6.0 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
