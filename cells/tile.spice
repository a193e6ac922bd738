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

* wire loads
* Estimated for a 3.2 um by 3.0 um cell at 0.2 fF/um: 2.6 fF a row line across the tile, 1.2 fF a bitline.
CWWL0 WWL0 VSS 2.6f
CWWL1 WWL1 VSS 2.6f
CRWLA0 RWLA0 VSS 2.6f
CRWLA1 RWLA1 VSS 2.6f
CRWLB0 RWLB0 VSS 2.6f
CRWLB1 RWLB1 VSS 2.6f
CFEN0 FEN0 VSS 2.6f
CFEN1 FEN1 VSS 2.6f
CVGND0 VGND0 VSS 2.6f
CVGND1 VGND1 VSS 2.6f
CWBL0 WBL0 VSS 1.2f
CWBL1 WBL1 VSS 1.2f
CWBL2 WBL2 VSS 1.2f
CWBL3 WBL3 VSS 1.2f
CWBLB0 WBLB0 VSS 1.2f
CWBLB1 WBLB1 VSS 1.2f
CWBLB2 WBLB2 VSS 1.2f
CWBLB3 WBLB3 VSS 1.2f
CRBLA0 RBLA0 VSS 1.2f
CRBLA1 RBLA1 VSS 1.2f
CRBLA2 RBLA2 VSS 1.2f
CRBLA3 RBLA3 VSS 1.2f
CRBLB0 RBLB0 VSS 1.2f
CRBLB1 RBLB1 VSS 1.2f
CRBLB2 RBLB2 VSS 1.2f
CRBLB3 RBLB3 VSS 1.2f
* coupling between the two read bitlines of a bit, side by side over two cells
CK0 RBLA0 RBLB0 0.4f
CK1 RBLA1 RBLB1 0.4f
CK2 RBLA2 RBLB2 0.4f
CK3 RBLA3 RBLB3 0.4f
.ends
