* two-input NOR, 1.0 um / 3.0 um
.subckt nor2_1 A B Y VP VN
XNA Y A VN VN sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB Y B VN VN sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA S1 A VP VP sky130_fd_pr__pfet_01v8 W=3.0 L=0.15 ad=0.42 as=0.87 pd=3.28 ps=6.58
XPB Y B S1 VP sky130_fd_pr__pfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.42 pd=6.58 ps=3.28
.ends
