* slow inverter, 1.2 um gates
.subckt inv_long A Y VP VN
* L = 1.2 um holds a write driver's pull-down off until the previous write wordline has
* fallen. It gave 0.25 ns of write hold at ff_hot with the extracted tile, where L = 0.8 um
* gave 0.09 ns against a floor of 0.1 ns.
XN Y A VN VN sky130_fd_pr__nfet_01v8 W=0.42 L=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP Y A VP VP sky130_fd_pr__pfet_01v8 W=0.84 L=1.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
