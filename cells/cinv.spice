* clocked inverter, driving while EN is high
.subckt cinv A Y EN ENB VP VN
XNE Y EN S1 VN sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XNA S1 A VN VN sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.0588 as=0.1218 pd=0.7 ps=1.42
XPE Y ENB S2 VP sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
XPA S2 A VP VP sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.0588 as=0.1218 pd=0.7 ps=1.42
.ends
