* array

.subckt array WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWLA0 RWLA1 RWLA2 RWLA3 RWLA4 RWLA5 RWLA6 RWLA7 RWLA8 RWLA9 RWLA10 RWLA11 RWLA12 RWLA13 RWLA14 RWLA15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ FEN0 FEN1 FEN2 FEN3 FEN4 FEN5 FEN6 FEN7 FEN8 FEN9 FEN10 FEN11 FEN12 FEN13 FEN14 FEN15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7 RBLA8 RBLA9 RBLA10 RBLA11 RBLA12 RBLA13 RBLA14 RBLA15
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 RBLB8 RBLB9 RBLB10 RBLB11 RBLB12 RBLB13 RBLB14 RBLB15
+ VPWR VSS

* 8 x 4 tiles, row 0 next to the read columns
XT0_0 WWL0 WWL1 RWLA0 RWLA1 RWLB0 RWLB1 FEN0 FEN1 VGND0 VGND1 WBL0 WBL1 WBL2 WBL3 WBLB0 WBLB1
+ WBLB2 WBLB3 RBLA0 RBLA1 RBLA2 RBLA3 RBLB0 RBLB1 RBLB2 RBLB3 VPWR VSS tile
XT0_1 WWL0 WWL1 RWLA0 RWLA1 RWLB0 RWLB1 FEN0 FEN1 VGND0 VGND1 WBL4 WBL5 WBL6 WBL7 WBLB4 WBLB5
+ WBLB6 WBLB7 RBLA4 RBLA5 RBLA6 RBLA7 RBLB4 RBLB5 RBLB6 RBLB7 VPWR VSS tile
XT0_2 WWL0 WWL1 RWLA0 RWLA1 RWLB0 RWLB1 FEN0 FEN1 VGND0 VGND1 WBL8 WBL9 WBL10 WBL11 WBLB8 WBLB9
+ WBLB10 WBLB11 RBLA8 RBLA9 RBLA10 RBLA11 RBLB8 RBLB9 RBLB10 RBLB11 VPWR VSS tile
XT0_3 WWL0 WWL1 RWLA0 RWLA1 RWLB0 RWLB1 FEN0 FEN1 VGND0 VGND1 WBL12 WBL13 WBL14 WBL15 WBLB12 WBLB13
+ WBLB14 WBLB15 RBLA12 RBLA13 RBLA14 RBLA15 RBLB12 RBLB13 RBLB14 RBLB15 VPWR VSS tile
XT1_0 WWL2 WWL3 RWLA2 RWLA3 RWLB2 RWLB3 FEN2 FEN3 VGND2 VGND3 WBL0 WBL1 WBL2 WBL3 WBLB0 WBLB1
+ WBLB2 WBLB3 RBLA0 RBLA1 RBLA2 RBLA3 RBLB0 RBLB1 RBLB2 RBLB3 VPWR VSS tile
XT1_1 WWL2 WWL3 RWLA2 RWLA3 RWLB2 RWLB3 FEN2 FEN3 VGND2 VGND3 WBL4 WBL5 WBL6 WBL7 WBLB4 WBLB5
+ WBLB6 WBLB7 RBLA4 RBLA5 RBLA6 RBLA7 RBLB4 RBLB5 RBLB6 RBLB7 VPWR VSS tile
XT1_2 WWL2 WWL3 RWLA2 RWLA3 RWLB2 RWLB3 FEN2 FEN3 VGND2 VGND3 WBL8 WBL9 WBL10 WBL11 WBLB8 WBLB9
+ WBLB10 WBLB11 RBLA8 RBLA9 RBLA10 RBLA11 RBLB8 RBLB9 RBLB10 RBLB11 VPWR VSS tile
XT1_3 WWL2 WWL3 RWLA2 RWLA3 RWLB2 RWLB3 FEN2 FEN3 VGND2 VGND3 WBL12 WBL13 WBL14 WBL15 WBLB12 WBLB13
+ WBLB14 WBLB15 RBLA12 RBLA13 RBLA14 RBLA15 RBLB12 RBLB13 RBLB14 RBLB15 VPWR VSS tile
XT2_0 WWL4 WWL5 RWLA4 RWLA5 RWLB4 RWLB5 FEN4 FEN5 VGND4 VGND5 WBL0 WBL1 WBL2 WBL3 WBLB0 WBLB1
+ WBLB2 WBLB3 RBLA0 RBLA1 RBLA2 RBLA3 RBLB0 RBLB1 RBLB2 RBLB3 VPWR VSS tile
XT2_1 WWL4 WWL5 RWLA4 RWLA5 RWLB4 RWLB5 FEN4 FEN5 VGND4 VGND5 WBL4 WBL5 WBL6 WBL7 WBLB4 WBLB5
+ WBLB6 WBLB7 RBLA4 RBLA5 RBLA6 RBLA7 RBLB4 RBLB5 RBLB6 RBLB7 VPWR VSS tile
XT2_2 WWL4 WWL5 RWLA4 RWLA5 RWLB4 RWLB5 FEN4 FEN5 VGND4 VGND5 WBL8 WBL9 WBL10 WBL11 WBLB8 WBLB9
+ WBLB10 WBLB11 RBLA8 RBLA9 RBLA10 RBLA11 RBLB8 RBLB9 RBLB10 RBLB11 VPWR VSS tile
XT2_3 WWL4 WWL5 RWLA4 RWLA5 RWLB4 RWLB5 FEN4 FEN5 VGND4 VGND5 WBL12 WBL13 WBL14 WBL15 WBLB12 WBLB13
+ WBLB14 WBLB15 RBLA12 RBLA13 RBLA14 RBLA15 RBLB12 RBLB13 RBLB14 RBLB15 VPWR VSS tile
XT3_0 WWL6 WWL7 RWLA6 RWLA7 RWLB6 RWLB7 FEN6 FEN7 VGND6 VGND7 WBL0 WBL1 WBL2 WBL3 WBLB0 WBLB1
+ WBLB2 WBLB3 RBLA0 RBLA1 RBLA2 RBLA3 RBLB0 RBLB1 RBLB2 RBLB3 VPWR VSS tile
XT3_1 WWL6 WWL7 RWLA6 RWLA7 RWLB6 RWLB7 FEN6 FEN7 VGND6 VGND7 WBL4 WBL5 WBL6 WBL7 WBLB4 WBLB5
+ WBLB6 WBLB7 RBLA4 RBLA5 RBLA6 RBLA7 RBLB4 RBLB5 RBLB6 RBLB7 VPWR VSS tile
XT3_2 WWL6 WWL7 RWLA6 RWLA7 RWLB6 RWLB7 FEN6 FEN7 VGND6 VGND7 WBL8 WBL9 WBL10 WBL11 WBLB8 WBLB9
+ WBLB10 WBLB11 RBLA8 RBLA9 RBLA10 RBLA11 RBLB8 RBLB9 RBLB10 RBLB11 VPWR VSS tile
XT3_3 WWL6 WWL7 RWLA6 RWLA7 RWLB6 RWLB7 FEN6 FEN7 VGND6 VGND7 WBL12 WBL13 WBL14 WBL15 WBLB12 WBLB13
+ WBLB14 WBLB15 RBLA12 RBLA13 RBLA14 RBLA15 RBLB12 RBLB13 RBLB14 RBLB15 VPWR VSS tile
XT4_0 WWL8 WWL9 RWLA8 RWLA9 RWLB8 RWLB9 FEN8 FEN9 VGND8 VGND9 WBL0 WBL1 WBL2 WBL3 WBLB0 WBLB1
+ WBLB2 WBLB3 RBLA0 RBLA1 RBLA2 RBLA3 RBLB0 RBLB1 RBLB2 RBLB3 VPWR VSS tile
XT4_1 WWL8 WWL9 RWLA8 RWLA9 RWLB8 RWLB9 FEN8 FEN9 VGND8 VGND9 WBL4 WBL5 WBL6 WBL7 WBLB4 WBLB5
+ WBLB6 WBLB7 RBLA4 RBLA5 RBLA6 RBLA7 RBLB4 RBLB5 RBLB6 RBLB7 VPWR VSS tile
XT4_2 WWL8 WWL9 RWLA8 RWLA9 RWLB8 RWLB9 FEN8 FEN9 VGND8 VGND9 WBL8 WBL9 WBL10 WBL11 WBLB8 WBLB9
+ WBLB10 WBLB11 RBLA8 RBLA9 RBLA10 RBLA11 RBLB8 RBLB9 RBLB10 RBLB11 VPWR VSS tile
XT4_3 WWL8 WWL9 RWLA8 RWLA9 RWLB8 RWLB9 FEN8 FEN9 VGND8 VGND9 WBL12 WBL13 WBL14 WBL15 WBLB12 WBLB13
+ WBLB14 WBLB15 RBLA12 RBLA13 RBLA14 RBLA15 RBLB12 RBLB13 RBLB14 RBLB15 VPWR VSS tile
XT5_0 WWL10 WWL11 RWLA10 RWLA11 RWLB10 RWLB11 FEN10 FEN11 VGND10 VGND11 WBL0 WBL1 WBL2 WBL3 WBLB0 WBLB1
+ WBLB2 WBLB3 RBLA0 RBLA1 RBLA2 RBLA3 RBLB0 RBLB1 RBLB2 RBLB3 VPWR VSS tile
XT5_1 WWL10 WWL11 RWLA10 RWLA11 RWLB10 RWLB11 FEN10 FEN11 VGND10 VGND11 WBL4 WBL5 WBL6 WBL7 WBLB4 WBLB5
+ WBLB6 WBLB7 RBLA4 RBLA5 RBLA6 RBLA7 RBLB4 RBLB5 RBLB6 RBLB7 VPWR VSS tile
XT5_2 WWL10 WWL11 RWLA10 RWLA11 RWLB10 RWLB11 FEN10 FEN11 VGND10 VGND11 WBL8 WBL9 WBL10 WBL11 WBLB8 WBLB9
+ WBLB10 WBLB11 RBLA8 RBLA9 RBLA10 RBLA11 RBLB8 RBLB9 RBLB10 RBLB11 VPWR VSS tile
XT5_3 WWL10 WWL11 RWLA10 RWLA11 RWLB10 RWLB11 FEN10 FEN11 VGND10 VGND11 WBL12 WBL13 WBL14 WBL15 WBLB12 WBLB13
+ WBLB14 WBLB15 RBLA12 RBLA13 RBLA14 RBLA15 RBLB12 RBLB13 RBLB14 RBLB15 VPWR VSS tile
XT6_0 WWL12 WWL13 RWLA12 RWLA13 RWLB12 RWLB13 FEN12 FEN13 VGND12 VGND13 WBL0 WBL1 WBL2 WBL3 WBLB0 WBLB1
+ WBLB2 WBLB3 RBLA0 RBLA1 RBLA2 RBLA3 RBLB0 RBLB1 RBLB2 RBLB3 VPWR VSS tile
XT6_1 WWL12 WWL13 RWLA12 RWLA13 RWLB12 RWLB13 FEN12 FEN13 VGND12 VGND13 WBL4 WBL5 WBL6 WBL7 WBLB4 WBLB5
+ WBLB6 WBLB7 RBLA4 RBLA5 RBLA6 RBLA7 RBLB4 RBLB5 RBLB6 RBLB7 VPWR VSS tile
XT6_2 WWL12 WWL13 RWLA12 RWLA13 RWLB12 RWLB13 FEN12 FEN13 VGND12 VGND13 WBL8 WBL9 WBL10 WBL11 WBLB8 WBLB9
+ WBLB10 WBLB11 RBLA8 RBLA9 RBLA10 RBLA11 RBLB8 RBLB9 RBLB10 RBLB11 VPWR VSS tile
XT6_3 WWL12 WWL13 RWLA12 RWLA13 RWLB12 RWLB13 FEN12 FEN13 VGND12 VGND13 WBL12 WBL13 WBL14 WBL15 WBLB12 WBLB13
+ WBLB14 WBLB15 RBLA12 RBLA13 RBLA14 RBLA15 RBLB12 RBLB13 RBLB14 RBLB15 VPWR VSS tile
XT7_0 WWL14 WWL15 RWLA14 RWLA15 RWLB14 RWLB15 FEN14 FEN15 VGND14 VGND15 WBL0 WBL1 WBL2 WBL3 WBLB0 WBLB1
+ WBLB2 WBLB3 RBLA0 RBLA1 RBLA2 RBLA3 RBLB0 RBLB1 RBLB2 RBLB3 VPWR VSS tile
XT7_1 WWL14 WWL15 RWLA14 RWLA15 RWLB14 RWLB15 FEN14 FEN15 VGND14 VGND15 WBL4 WBL5 WBL6 WBL7 WBLB4 WBLB5
+ WBLB6 WBLB7 RBLA4 RBLA5 RBLA6 RBLA7 RBLB4 RBLB5 RBLB6 RBLB7 VPWR VSS tile
XT7_2 WWL14 WWL15 RWLA14 RWLA15 RWLB14 RWLB15 FEN14 FEN15 VGND14 VGND15 WBL8 WBL9 WBL10 WBL11 WBLB8 WBLB9
+ WBLB10 WBLB11 RBLA8 RBLA9 RBLA10 RBLA11 RBLB8 RBLB9 RBLB10 RBLB11 VPWR VSS tile
XT7_3 WWL14 WWL15 RWLA14 RWLA15 RWLB14 RWLB15 FEN14 FEN15 VGND14 VGND15 WBL12 WBL13 WBL14 WBL15 WBLB12 WBLB13
+ WBLB14 WBLB15 RBLA12 RBLA13 RBLA14 RBLA15 RBLB12 RBLB13 RBLB14 RBLB15 VPWR VSS tile
.ends
