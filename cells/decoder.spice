* decoder

.subckt decoder RA0 RA0B RA1 RA1B RA2 RA2B RA3 RA3B RB0 RB0B RB1 RB1B RB2 RB2B RB3 RB3B WA0 WA0B WA1 WA1B WA2 WA2B WA3 WA3B WE RCLK WCLK ISO SEG1_OFF
+ RWLA0 RWLA1 RWLA2 RWLA3 RWLA4 RWLA5 RWLA6 RWLA7 RWLA8 RWLA9 RWLA10 RWLA11 RWLA12 RWLA13 RWLA14 RWLA15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ FEN0 FEN1 FEN2 FEN3 FEN4 FEN5 FEN6 FEN7 FEN8 FEN9 FEN10 FEN11 FEN12 FEN13 FEN14 FEN15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDDP VSS

* predecode
* The write's low pair carries WE, so a cycle with WE low raises no write wordline.
XPAL RA0 RA0B RA1 RA1B VDDP PAL0 PAL1 PAL2 PAL3 VDDP VSS dec_pre
XPAH RA2 RA2B RA3 RA3B VDDP PAH0 PAH1 PAH2 PAH3 VDDP VSS dec_pre
XPBL RB0 RB0B RB1 RB1B VDDP PBL0 PBL1 PBL2 PBL3 VDDP VSS dec_pre
XPBH RB2 RB2B RB3 RB3B VDDP PBH0 PBH1 PBH2 PBH3 VDDP VSS dec_pre
XPWL WA0 WA0B WA1 WA1B WE PWL0 PWL1 PWL2 PWL3 VDDP VSS dec_pre
XPWH WA2 WA2B WA3 WA3B VDDP PWH0 PWH1 PWH2 PWH3 VDDP VSS dec_pre

* rows
XR0 PAL0 PAH0 PBL0 PBH0 PWL0 PWH0 RCLK WCLK ISO SEG1_OFF RWLA0 RWLB0 FEN0 WWL0 VDDP VSS dec_row
XR1 PAL1 PAH0 PBL1 PBH0 PWL1 PWH0 RCLK WCLK ISO SEG1_OFF RWLA1 RWLB1 FEN1 WWL1 VDDP VSS dec_row
XR2 PAL2 PAH0 PBL2 PBH0 PWL2 PWH0 RCLK WCLK ISO SEG1_OFF RWLA2 RWLB2 FEN2 WWL2 VDDP VSS dec_row
XR3 PAL3 PAH0 PBL3 PBH0 PWL3 PWH0 RCLK WCLK ISO SEG1_OFF RWLA3 RWLB3 FEN3 WWL3 VDDP VSS dec_row
XR4 PAL0 PAH1 PBL0 PBH1 PWL0 PWH1 RCLK WCLK ISO SEG1_OFF RWLA4 RWLB4 FEN4 WWL4 VDDP VSS dec_row
XR5 PAL1 PAH1 PBL1 PBH1 PWL1 PWH1 RCLK WCLK ISO SEG1_OFF RWLA5 RWLB5 FEN5 WWL5 VDDP VSS dec_row
XR6 PAL2 PAH1 PBL2 PBH1 PWL2 PWH1 RCLK WCLK ISO SEG1_OFF RWLA6 RWLB6 FEN6 WWL6 VDDP VSS dec_row
XR7 PAL3 PAH1 PBL3 PBH1 PWL3 PWH1 RCLK WCLK ISO SEG1_OFF RWLA7 RWLB7 FEN7 WWL7 VDDP VSS dec_row
XR8 PAL0 PAH2 PBL0 PBH2 PWL0 PWH2 RCLK WCLK ISO SEG1_OFF RWLA8 RWLB8 FEN8 WWL8 VDDP VSS dec_row
XR9 PAL1 PAH2 PBL1 PBH2 PWL1 PWH2 RCLK WCLK ISO SEG1_OFF RWLA9 RWLB9 FEN9 WWL9 VDDP VSS dec_row
XR10 PAL2 PAH2 PBL2 PBH2 PWL2 PWH2 RCLK WCLK ISO SEG1_OFF RWLA10 RWLB10 FEN10 WWL10 VDDP VSS dec_row
XR11 PAL3 PAH2 PBL3 PBH2 PWL3 PWH2 RCLK WCLK ISO SEG1_OFF RWLA11 RWLB11 FEN11 WWL11 VDDP VSS dec_row
XR12 PAL0 PAH3 PBL0 PBH3 PWL0 PWH3 RCLK WCLK ISO SEG1_OFF RWLA12 RWLB12 FEN12 WWL12 VDDP VSS dec_row
XR13 PAL1 PAH3 PBL1 PBH3 PWL1 PWH3 RCLK WCLK ISO SEG1_OFF RWLA13 RWLB13 FEN13 WWL13 VDDP VSS dec_row
XR14 PAL2 PAH3 PBL2 PBH3 PWL2 PWH3 RCLK WCLK ISO SEG1_OFF RWLA14 RWLB14 FEN14 WWL14 VDDP VSS dec_row
XR15 PAL3 PAH3 PBL3 PBH3 PWL3 PWH3 RCLK WCLK ISO SEG1_OFF RWLA15 RWLB15 FEN15 WWL15 VDDP VSS dec_row

* predecode wire, 16 rows at 3 um pitch

CPAL0 PAL0 VSS 10f
CPAL1 PAL1 VSS 10f
CPAL2 PAL2 VSS 10f
CPAL3 PAL3 VSS 10f

CPAH0 PAH0 VSS 10f
CPAH1 PAH1 VSS 10f
CPAH2 PAH2 VSS 10f
CPAH3 PAH3 VSS 10f

CPBL0 PBL0 VSS 10f
CPBL1 PBL1 VSS 10f
CPBL2 PBL2 VSS 10f
CPBL3 PBL3 VSS 10f

CPBH0 PBH0 VSS 10f
CPBH1 PBH1 VSS 10f
CPBH2 PBH2 VSS 10f
CPBH3 PBH3 VSS 10f

CPWL0 PWL0 VSS 10f
CPWL1 PWL1 VSS 10f
CPWL2 PWL2 VSS 10f
CPWL3 PWL3 VSS 10f

CPWH0 PWH0 VSS 10f
CPWH1 PWH1 VSS 10f
CPWH2 PWH2 VSS 10f
CPWH3 PWH3 VSS 10f
.ends
