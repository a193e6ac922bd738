* inverter, 0.84 um / 1.68 um
.subckt inv_2 A Y VP VN
XN Y A VN VN sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP Y A VP VP sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends
