* inverter, 1.0 um / 2.0 um
.subckt inv_3 A Y VP VN
XN Y A VN VN sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP Y A VP VP sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
