* three-input NAND, 1.26 um / 0.84 um
.subckt nand3_2 A B C Y VP VN
XNA Y A S1 VN sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.1764 pd=3.1 ps=1.54
XNB S1 B S2 VN sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.1764 as=0.1764 pd=1.54 ps=1.54
XNC S2 C VN VN sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.1764 as=0.3654 pd=1.54 ps=3.1
XPA Y A VP VP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB Y B VP VP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC Y C VP VP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
