* two-input NAND, 1.5 um / 1.5 um
.subckt nand2_2 A B Y VP VN
XNA Y A S1 VN sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.21 pd=3.58 ps=1.78
XNB S1 B VN VN sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.21 as=0.435 pd=1.78 ps=3.58
XPA Y A VP VP sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPB Y B VP VP sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends
