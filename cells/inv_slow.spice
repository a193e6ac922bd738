* slow inverter, 0.8 um gates
.subckt inv_slow A Y VP VN
XN Y A VN VN sky130_fd_pr__nfet_01v8 W=0.42 L=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP Y A VP VP sky130_fd_pr__pfet_01v8 W=0.84 L=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
