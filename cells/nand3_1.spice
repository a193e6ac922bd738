* three-input NAND, 0.84 um / 0.84 um
.subckt nand3_1 A B C Y VP VN
XNA Y A S1 VN sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
XNB S1 B S2 VN sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.1176 as=0.1176 pd=1.12 ps=1.12
XNC S2 C VN VN sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
XPA Y A VP VP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB Y B VP VP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC Y C VP VP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
