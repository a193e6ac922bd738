* inverter, 2.0 um / 4.0 um
.subckt inv_6 A Y VP VN
XN Y A VN VN sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP Y A VP VP sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
