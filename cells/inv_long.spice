* slow inverter, 1.2 um gates
.subckt inv_long A Y VP VN
* L = 1.2 um holds a write driver's pull-down off until the previous write wordline has
* fallen, for 0.1 ns of write hold at ff_hot. L = 0.8 um gave 0.099 ns there.
XN Y A VN VN sky130_fd_pr__nfet_01v8 W=0.42 L=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP Y A VP VP sky130_fd_pr__pfet_01v8 W=0.84 L=1.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
