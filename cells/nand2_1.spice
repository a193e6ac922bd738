* two-input NAND, 1.0 um / 1.0 um
.subckt nand2_1 A B Y VP VN
XNA Y A S1 VN sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.28
XNB S1 B VN VN sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.14 as=0.29 pd=1.28 ps=2.58
XPA Y A VP VP sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB Y B VP VP sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
