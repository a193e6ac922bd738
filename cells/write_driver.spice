* write driver
.subckt write_driver DR DRN WEN WBL WBLB VDDP VSS

* cross-coupled pull-ups keep full levels between writes
XPL WBL WBLB VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPR WBLB WBL VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* cross-coupled holders on the low side
* Without them the low bitline floats once WEN falls, and the falling WEN and data gates kick
* it 0.2 V below ground, where every unselected cell's write device on it conducts.
XNHL WBL WBLB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNHR WBLB WBL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-downs while the registered WE is set
* 2 um stacks overpower the 0.84 um pull-ups at fs_hot, the kit's slow-nfet, fast-pfet corner
XNL WBL DRN SL VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.28 pd=4.58 ps=2.28
XNLE SL WEN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.28 as=0.58 pd=2.28 ps=4.58
XNR WBLB DR SR VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.28 pd=4.58 ps=2.28
XNRE SR WEN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.28 as=0.58 pd=2.28 ps=4.58

* local wire
CWBL WBL VSS 2f
CWBLB WBLB VSS 2f
.ends
