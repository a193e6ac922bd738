* write bench core

* far tile and two whole write columns
* Rows 14 and 15 are the far tile, and bits 14 and 15 have a bit cell in every other row.
* The read bitlines sit at VDDP, as precharge leaves them, because no row is read here.
.subckt write_array WWL_IDLE RWL_IDLE WWL14 WWL15 RWLA14 RWLA15 RWLB14 RWLB15 FEN14 FEN15
+ WBL12 WBL13 WBL14 WBL15 WBLB12 WBLB13 WBLB14 WBLB15 VPWR VDDP VSS
XT7_3 WWL14 WWL15 RWLA14 RWLA15 RWLB14 RWLB15 FEN14 FEN15 VGND14 VGND15 WBL12 WBL13 WBL14 WBL15 WBLB12 WBLB13
+ WBLB14 WBLB15 VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VPWR VSS tile

* rows 0 to 13 of bits 14 and 15
* Their read stacks end on VSS, because no read wordline in these rows ever rises.
XC0_14 WWL_IDLE WBL14 WBLB14 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC0_15 WWL_IDLE WBL15 WBLB15 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC1_14 WWL_IDLE WBL14 WBLB14 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC1_15 WWL_IDLE WBL15 WBLB15 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC2_14 WWL_IDLE WBL14 WBLB14 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC2_15 WWL_IDLE WBL15 WBLB15 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC3_14 WWL_IDLE WBL14 WBLB14 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC3_15 WWL_IDLE WBL15 WBLB15 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC4_14 WWL_IDLE WBL14 WBLB14 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC4_15 WWL_IDLE WBL15 WBLB15 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC5_14 WWL_IDLE WBL14 WBLB14 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC5_15 WWL_IDLE WBL15 WBLB15 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC6_14 WWL_IDLE WBL14 WBLB14 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC6_15 WWL_IDLE WBL15 WBLB15 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC7_14 WWL_IDLE WBL14 WBLB14 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC7_15 WWL_IDLE WBL15 WBLB15 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC8_14 WWL_IDLE WBL14 WBLB14 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC8_15 WWL_IDLE WBL15 WBLB15 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC9_14 WWL_IDLE WBL14 WBLB14 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC9_15 WWL_IDLE WBL15 WBLB15 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC10_14 WWL_IDLE WBL14 WBLB14 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC10_15 WWL_IDLE WBL15 WBLB15 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC11_14 WWL_IDLE WBL14 WBLB14 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC11_15 WWL_IDLE WBL15 WBLB15 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC12_14 WWL_IDLE WBL14 WBLB14 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC12_15 WWL_IDLE WBL15 WBLB15 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC13_14 WWL_IDLE WBL14 WBLB14 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell
XC13_15 WWL_IDLE WBL15 WBLB15 RWL_IDLE VDDP RWL_IDLE VDDP VSS VPWR VSS bitcell

* bitline wire of those cells, 0.6 fF a cell as in the tile
CWBL14 WBL14 VSS 8.4f
CWBLB14 WBLB14 VSS 8.4f
CWBL15 WBL15 VSS 8.4f
CWBLB15 WBLB15 VSS 8.4f

* missing cells of bits 12 and 13, rows 0 to 13, 1.2 fF each as in the far-corner array
CWBL12 WBL12 VSS 16.8f
CWBLB12 WBLB12 VSS 16.8f
CWBL13 WBL13 VSS 16.8f
CWBLB13 WBLB13 VSS 16.8f

* bits 0 to 11 of rows 14 and 15, as in the far-corner array
CWWL14 WWL14 VSS 29f
CRWLA14 RWLA14 VSS 17f
CRWLB14 RWLB14 VSS 17f
CFEN14 FEN14 VSS 16f
CWWL15 WWL15 VSS 29f
CRWLA15 RWLA15 VSS 17f
CRWLB15 RWLB15 VSS 17f
CFEN15 FEN15 VSS 16f
.ends

.subckt write_core CLK WA0 WA1 WA2 WA3 WE D12 D13 D14 D15 ISO ISON SEG1_ON SEG1_OFF VPWR VDDP VSS

* clocks
XCLK CLK SEG1_ON ISON CKL CKLB RCLK WCLK OCLK OCLKB PCH_N VDDP VSS clock

* clock pins left out, at 1.6 fF per um of gate width
* CKL and CKLB: 12 write registers at 1.68 um and 8 address latches at 0.84 um
CCKL CKL VSS 43f
CCKLB CKLB VSS 43f
* RCLK: 28 row gates at 2.1 um, WCLK: 14
CRCLK RCLK VSS 94f
CWCLK WCLK VSS 47f
* OCLK and OCLKB: 32 output latches at 0.84 um, PCH_N: 32 precharge gates at 1 um
COCLK OCLK VSS 43f
COCLKB OCLKB VSS 43f
CPCH_N PCH_N VSS 51f

* write address and enable
XFWA0 WA0 WR0 WR0B CKL CKLB VDDP VSS wflop
XFWA1 WA1 WR1 WR1B CKL CKLB VDDP VSS wflop
XFWA2 WA2 WR2 WR2B CKL CKLB VDDP VSS wflop
XFWA3 WA3 WR3 WR3B CKL CKLB VDDP VSS wflop
XFWE WE WER WERN CKL CKLB VDDP VSS wflop
CWR0 WR0 VSS 5f
CWR0B WR0B VSS 5f
CWR1 WR1 VSS 5f
CWR1B WR1B VSS 5f
CWR2 WR2 VSS 5f
CWR2B WR2B VSS 5f
CWR3 WR3 VSS 5f
CWR3B WR3B VSS 5f

* write data
XFD12 D12 DR12 DRN12 CKL CKLB VDDP VSS wflop
XFD13 D13 DR13 DRN13 CKL CKLB VDDP VSS wflop
XFD14 D14 DR14 DRN14 CKL CKLB VDDP VSS wflop
XFD15 D15 DR15 DRN15 CKL CKLB VDDP VSS wflop

* write enable buffer
XWB1 WER WEN_N VDDP VSS inv_2
XWB2 WEN_N WEN VDDP VSS inv_8
CWEN WEN VSS 50f
* pull-down gates of the 12 write drivers left out, 48 um
CWENL WEN VSS 77f

* write dec_pre
XPWL WR0 WR0B WR1 WR1B WER PWL0 PWL1 PWL2 PWL3 VDDP VSS dec_pre
XPWH WR2 WR2B WR3 WR3B VDDP PWH0 PWH1 PWH2 PWH3 VDDP VSS dec_pre

* predecode wire, 10 fF, and the row gates left out at 3.4 fF each
CPWL0 PWL0 VSS 23.6f
CPWL1 PWL1 VSS 23.6f
CPWL2 PWL2 VSS 20.2f
CPWL3 PWL3 VSS 20.2f
CPWH0 PWH0 VSS 23.6f
CPWH1 PWH1 VSS 23.6f
CPWH2 PWH2 VSS 23.6f
CPWH3 PWH3 VSS 16.8f

* rows 14 and 15
* The read predecode inputs are low, so neither row is read.
XR14 VSS VSS VSS VSS PWL2 PWH3 RCLK WCLK ISO SEG1_OFF RWLA14 RWLB14 FEN14 WWL14 VDDP VSS dec_row
XR15 VSS VSS VSS VSS PWL3 PWH3 RCLK WCLK ISO SEG1_OFF RWLA15 RWLB15 FEN15 WWL15 VDDP VSS dec_row

* idle rows
* Rows 0 to 13 are never selected, so each kind of row line shares one driver held low.
XIWWL VDDP WWL_IDLE VDDP VSS inv_4
XIRWL VDDP RWL_IDLE VDDP VSS inv_3

* array
XARR WWL_IDLE RWL_IDLE WWL14 WWL15 RWLA14 RWLA15 RWLB14 RWLB15 FEN14 FEN15
+ WBL12 WBL13 WBL14 WBL15 WBLB12 WBLB13 WBLB14 WBLB15 VPWR VDDP VSS write_array

* write drivers
XWD12 DR12 DRN12 WEN WBL12 WBLB12 VDDP VSS write_driver
XWD13 DR13 DRN13 WEN WBL13 WBLB13 VDDP VSS write_driver
XWD14 DR14 DRN14 WEN WBL14 WBLB14 VDDP VSS write_driver
XWD15 DR15 DRN15 WEN WBL15 WBLB15 VDDP VSS write_driver

* holder and gate loads left out
* ISO: 32 output NOR inputs and holders at 4.42 um, and the 14 WWL holders of rows 0 to 13 at 0.42 um
CISOL ISO VSS 236f
* SEG1_OFF: the 42 RWLA, RWLB and FEN holders of rows 0 to 13 at 0.42 um
CSEG1_OFFL SEG1_OFF VSS 28f
.ends

.subckt write_regfile CLK WA0 WA1 WA2 WA3 WE D12 D13 D14 D15 SEG1_N SEG2_N ISO_IN VPWR VSS

* header and isolation buffers
XHDR SEG1_N SEG2_N ISO_IN ISO ISON SEG1_ON SEG1_OFF VPWR VDDP VSS header

* periphery and array
XCORE CLK WA0 WA1 WA2 WA3 WE D12 D13 D14 D15 ISO ISON SEG1_ON SEG1_OFF VPWR VDDP VSS write_core

* isolation wire across the periphery
CISO ISO VSS 100f

* segment 1's state, to the clock block and along the decoder
CSEG1_ON SEG1_ON VSS 20f
CSEG1_OFF SEG1_OFF VSS 20f
.ends
