* array with only its far corner drawn

* Rows 14 and 15 are whole, and bits 12 to 15 have whole 16-cell columns. Every other
* cell stands in as the junction, gate and wire capacitance that it adds to its lines.

.subckt array WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWLA0 RWLA1 RWLA2 RWLA3 RWLA4 RWLA5 RWLA6 RWLA7 RWLA8 RWLA9 RWLA10 RWLA11 RWLA12 RWLA13 RWLA14 RWLA15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ FEN0 FEN1 FEN2 FEN3 FEN4 FEN5 FEN6 FEN7 FEN8 FEN9 FEN10 FEN11 FEN12 FEN13 FEN14 FEN15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7 RBLA8 RBLA9 RBLA10 RBLA11 RBLA12 RBLA13 RBLA14 RBLA15
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 RBLB8 RBLB9 RBLB10 RBLB11 RBLB12 RBLB13 RBLB14 RBLB15
+ VPWR VSS

* far tile row
XT7_0 WWL14 WWL15 RWLA14 RWLA15 RWLB14 RWLB15 FEN14 FEN15 VGND14 VGND15 WBL0 WBL1 WBL2 WBL3 WBLB0 WBLB1
+ WBLB2 WBLB3 RBLA0 RBLA1 RBLA2 RBLA3 RBLB0 RBLB1 RBLB2 RBLB3 VPWR VSS tile
XT7_1 WWL14 WWL15 RWLA14 RWLA15 RWLB14 RWLB15 FEN14 FEN15 VGND14 VGND15 WBL4 WBL5 WBL6 WBL7 WBLB4 WBLB5
+ WBLB6 WBLB7 RBLA4 RBLA5 RBLA6 RBLA7 RBLB4 RBLB5 RBLB6 RBLB7 VPWR VSS tile
XT7_2 WWL14 WWL15 RWLA14 RWLA15 RWLB14 RWLB15 FEN14 FEN15 VGND14 VGND15 WBL8 WBL9 WBL10 WBL11 WBLB8 WBLB9
+ WBLB10 WBLB11 RBLA8 RBLA9 RBLA10 RBLA11 RBLB8 RBLB9 RBLB10 RBLB11 VPWR VSS tile
XT7_3 WWL14 WWL15 RWLA14 RWLA15 RWLB14 RWLB15 FEN14 FEN15 VGND14 VGND15 WBL12 WBL13 WBL14 WBL15 WBLB12 WBLB13
+ WBLB14 WBLB15 RBLA12 RBLA13 RBLA14 RBLA15 RBLB12 RBLB13 RBLB14 RBLB15 VPWR VSS tile

* far tile column
XT0_3 WWL0 WWL1 RWLA0 RWLA1 RWLB0 RWLB1 FEN0 FEN1 VGND0 VGND1 WBL12 WBL13 WBL14 WBL15 WBLB12 WBLB13
+ WBLB14 WBLB15 RBLA12 RBLA13 RBLA14 RBLA15 RBLB12 RBLB13 RBLB14 RBLB15 VPWR VSS tile
XT1_3 WWL2 WWL3 RWLA2 RWLA3 RWLB2 RWLB3 FEN2 FEN3 VGND2 VGND3 WBL12 WBL13 WBL14 WBL15 WBLB12 WBLB13
+ WBLB14 WBLB15 RBLA12 RBLA13 RBLA14 RBLA15 RBLB12 RBLB13 RBLB14 RBLB15 VPWR VSS tile
XT2_3 WWL4 WWL5 RWLA4 RWLA5 RWLB4 RWLB5 FEN4 FEN5 VGND4 VGND5 WBL12 WBL13 WBL14 WBL15 WBLB12 WBLB13
+ WBLB14 WBLB15 RBLA12 RBLA13 RBLA14 RBLA15 RBLB12 RBLB13 RBLB14 RBLB15 VPWR VSS tile
XT3_3 WWL6 WWL7 RWLA6 RWLA7 RWLB6 RWLB7 FEN6 FEN7 VGND6 VGND7 WBL12 WBL13 WBL14 WBL15 WBLB12 WBLB13
+ WBLB14 WBLB15 RBLA12 RBLA13 RBLA14 RBLA15 RBLB12 RBLB13 RBLB14 RBLB15 VPWR VSS tile
XT4_3 WWL8 WWL9 RWLA8 RWLA9 RWLB8 RWLB9 FEN8 FEN9 VGND8 VGND9 WBL12 WBL13 WBL14 WBL15 WBLB12 WBLB13
+ WBLB14 WBLB15 RBLA12 RBLA13 RBLA14 RBLA15 RBLB12 RBLB13 RBLB14 RBLB15 VPWR VSS tile
XT5_3 WWL10 WWL11 RWLA10 RWLA11 RWLB10 RWLB11 FEN10 FEN11 VGND10 VGND11 WBL12 WBL13 WBL14 WBL15 WBLB12 WBLB13
+ WBLB14 WBLB15 RBLA12 RBLA13 RBLA14 RBLA15 RBLB12 RBLB13 RBLB14 RBLB15 VPWR VSS tile
XT6_3 WWL12 WWL13 RWLA12 RWLA13 RWLB12 RWLB13 FEN12 FEN13 VGND12 VGND13 WBL12 WBL13 WBL14 WBL15 WBLB12 WBLB13
+ WBLB14 WBLB15 RBLA12 RBLA13 RBLA14 RBLA15 RBLB12 RBLB13 RBLB14 RBLB15 VPWR VSS tile

* missing cells on bits 0 to 11, rows 0 to 13
* 14 cells a bitline at 0.6 fF of junction and 0.6 fF of wire each
CWBL0 WBL0 VSS 16.8f
CWBLB0 WBLB0 VSS 16.8f
CRBLA0 RBLA0 VSS 16.8f
CRBLB0 RBLB0 VSS 16.8f
CWBL1 WBL1 VSS 16.8f
CWBLB1 WBLB1 VSS 16.8f
CRBLA1 RBLA1 VSS 16.8f
CRBLB1 RBLB1 VSS 16.8f
CWBL2 WBL2 VSS 16.8f
CWBLB2 WBLB2 VSS 16.8f
CRBLA2 RBLA2 VSS 16.8f
CRBLB2 RBLB2 VSS 16.8f
CWBL3 WBL3 VSS 16.8f
CWBLB3 WBLB3 VSS 16.8f
CRBLA3 RBLA3 VSS 16.8f
CRBLB3 RBLB3 VSS 16.8f
CWBL4 WBL4 VSS 16.8f
CWBLB4 WBLB4 VSS 16.8f
CRBLA4 RBLA4 VSS 16.8f
CRBLB4 RBLB4 VSS 16.8f
CWBL5 WBL5 VSS 16.8f
CWBLB5 WBLB5 VSS 16.8f
CRBLA5 RBLA5 VSS 16.8f
CRBLB5 RBLB5 VSS 16.8f
CWBL6 WBL6 VSS 16.8f
CWBLB6 WBLB6 VSS 16.8f
CRBLA6 RBLA6 VSS 16.8f
CRBLB6 RBLB6 VSS 16.8f
CWBL7 WBL7 VSS 16.8f
CWBLB7 WBLB7 VSS 16.8f
CRBLA7 RBLA7 VSS 16.8f
CRBLB7 RBLB7 VSS 16.8f
CWBL8 WBL8 VSS 16.8f
CWBLB8 WBLB8 VSS 16.8f
CRBLA8 RBLA8 VSS 16.8f
CRBLB8 RBLB8 VSS 16.8f
CWBL9 WBL9 VSS 16.8f
CWBLB9 WBLB9 VSS 16.8f
CRBLA9 RBLA9 VSS 16.8f
CRBLB9 RBLB9 VSS 16.8f
CWBL10 WBL10 VSS 16.8f
CWBLB10 WBLB10 VSS 16.8f
CRBLA10 RBLA10 VSS 16.8f
CRBLB10 RBLB10 VSS 16.8f
CWBL11 WBL11 VSS 16.8f
CWBLB11 WBLB11 VSS 16.8f
CRBLA11 RBLA11 VSS 16.8f
CRBLB11 RBLB11 VSS 16.8f
* 12 cells a row line: read access gate 0.8 fF, two write gates 1.8 fF, wire 0.64 fF
CWWL0 WWL0 VSS 29f
CRWLA0 RWLA0 VSS 17f
CRWLB0 RWLB0 VSS 17f
CFEN0 FEN0 VSS 16f
CWWL1 WWL1 VSS 29f
CRWLA1 RWLA1 VSS 17f
CRWLB1 RWLB1 VSS 17f
CFEN1 FEN1 VSS 16f
CWWL2 WWL2 VSS 29f
CRWLA2 RWLA2 VSS 17f
CRWLB2 RWLB2 VSS 17f
CFEN2 FEN2 VSS 16f
CWWL3 WWL3 VSS 29f
CRWLA3 RWLA3 VSS 17f
CRWLB3 RWLB3 VSS 17f
CFEN3 FEN3 VSS 16f
CWWL4 WWL4 VSS 29f
CRWLA4 RWLA4 VSS 17f
CRWLB4 RWLB4 VSS 17f
CFEN4 FEN4 VSS 16f
CWWL5 WWL5 VSS 29f
CRWLA5 RWLA5 VSS 17f
CRWLB5 RWLB5 VSS 17f
CFEN5 FEN5 VSS 16f
CWWL6 WWL6 VSS 29f
CRWLA6 RWLA6 VSS 17f
CRWLB6 RWLB6 VSS 17f
CFEN6 FEN6 VSS 16f
CWWL7 WWL7 VSS 29f
CRWLA7 RWLA7 VSS 17f
CRWLB7 RWLB7 VSS 17f
CFEN7 FEN7 VSS 16f
CWWL8 WWL8 VSS 29f
CRWLA8 RWLA8 VSS 17f
CRWLB8 RWLB8 VSS 17f
CFEN8 FEN8 VSS 16f
CWWL9 WWL9 VSS 29f
CRWLA9 RWLA9 VSS 17f
CRWLB9 RWLB9 VSS 17f
CFEN9 FEN9 VSS 16f
CWWL10 WWL10 VSS 29f
CRWLA10 RWLA10 VSS 17f
CRWLB10 RWLB10 VSS 17f
CFEN10 FEN10 VSS 16f
CWWL11 WWL11 VSS 29f
CRWLA11 RWLA11 VSS 17f
CRWLB11 RWLB11 VSS 17f
CFEN11 FEN11 VSS 16f
CWWL12 WWL12 VSS 29f
CRWLA12 RWLA12 VSS 17f
CRWLB12 RWLB12 VSS 17f
CFEN12 FEN12 VSS 16f
CWWL13 WWL13 VSS 29f
CRWLA13 RWLA13 VSS 17f
CRWLB13 RWLB13 VSS 17f
CFEN13 FEN13 VSS 16f
.ends
