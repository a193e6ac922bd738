* tile
.subckt tile WWL0 WWL1 RWLA0 RWLA1 RWLB0 RWLB1 FEN0 FEN1 VGND0 VGND1
+ WBL0 WBL1 WBL2 WBL3 WBLB0 WBLB1 WBLB2 WBLB3 RBLA0 RBLA1 RBLA2 RBLA3 RBLB0 RBLB1 RBLB2 RBLB3 VPWR VSS

* bit cells
XC0_0 WWL0 WBL0 WBLB0 RWLA0 RBLA0 RWLB0 RBLB0 VGND0 VPWR VSS bitcell
XC0_1 WWL0 WBL1 WBLB1 RWLA0 RBLA1 RWLB0 RBLB1 VGND0 VPWR VSS bitcell
XC0_2 WWL0 WBL2 WBLB2 RWLA0 RBLA2 RWLB0 RBLB2 VGND0 VPWR VSS bitcell
XC0_3 WWL0 WBL3 WBLB3 RWLA0 RBLA3 RWLB0 RBLB3 VGND0 VPWR VSS bitcell
XC1_0 WWL1 WBL0 WBLB0 RWLA1 RBLA0 RWLB1 RBLB0 VGND1 VPWR VSS bitcell
XC1_1 WWL1 WBL1 WBLB1 RWLA1 RBLA1 RWLB1 RBLB1 VGND1 VPWR VSS bitcell
XC1_2 WWL1 WBL2 WBLB2 RWLA1 RBLA2 RWLB1 RBLB2 VGND1 VPWR VSS bitcell
XC1_3 WWL1 WBL3 WBLB3 RWLA1 RBLA3 RWLB1 RBLB3 VGND1 VPWR VSS bitcell

* row footers
* 3 um each, four in parallel along a row, keeps the bounce under about 70 mV with all 32 stacks on
XF0 VGND0 FEN0 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XF1 VGND1 FEN1 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends
