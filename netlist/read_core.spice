* read bench core

.include netlist/array_far.spice

.subckt read_core CLK RA0 RA1 RA2 RA3 RB0 RB1 RB2 RB3 WE D12 D13 D14 D15
+ QA12 QA13 QA14 QA15 QB12 QB13 QB14 QB15 ISO ISON SEG1_ON SEG1_OFF VPWR VDDP VSS

* clocks
XCLK CLK SEG1_ON ISON CKL CKLB RCLK WCLK OCLK OCLKB PCH_N VDDP VSS clock

* clock pins left out, at 1.6 fF per um of gate width
* CKL and CKLB: the 16 write registers left out, at 1.68 um each
CCKL CKL VSS 43f
CCKLB CKLB VSS 43f
* RCLK: 28 row gates at 2.1 um, WCLK: 14
CRCLK RCLK VSS 94f
CWCLK WCLK VSS 47f

* read address latches
XLRA0 RA0 LA0 LA0B CKL CKLB VDDP VSS rlatch
XLRA1 RA1 LA1 LA1B CKL CKLB VDDP VSS rlatch
XLRA2 RA2 LA2 LA2B CKL CKLB VDDP VSS rlatch
XLRA3 RA3 LA3 LA3B CKL CKLB VDDP VSS rlatch
XLRB0 RB0 LB0 LB0B CKL CKLB VDDP VSS rlatch
XLRB1 RB1 LB1 LB1B CKL CKLB VDDP VSS rlatch
XLRB2 RB2 LB2 LB2B CKL CKLB VDDP VSS rlatch
XLRB3 RB3 LB3 LB3B CKL CKLB VDDP VSS rlatch
CLA0 LA0 VSS 5f
CLA0B LA0B VSS 5f
CLA1 LA1 VSS 5f
CLA1B LA1B VSS 5f
CLA2 LA2 VSS 5f
CLA2B LA2B VSS 5f
CLA3 LA3 VSS 5f
CLA3B LA3B VSS 5f
CLB0 LB0 VSS 5f
CLB0B LB0B VSS 5f
CLB1 LB1 VSS 5f
CLB1B LB1B VSS 5f
CLB2 LB2 VSS 5f
CLB2B LB2B VSS 5f
CLB3 LB3 VSS 5f
CLB3B LB3B VSS 5f

* read dec_pre
XPAL LA0 LA0B LA1 LA1B VDDP PAL0 PAL1 PAL2 PAL3 VDDP VSS dec_pre
XPAH LA2 LA2B LA3 LA3B VDDP PAH0 PAH1 PAH2 PAH3 VDDP VSS dec_pre
XPBL LB0 LB0B LB1 LB1B VDDP PBL0 PBL1 PBL2 PBL3 VDDP VSS dec_pre
XPBH LB2 LB2B LB3 LB3B VDDP PBH0 PBH1 PBH2 PBH3 VDDP VSS dec_pre

* predecode wire, 10 fF, and the row gates left out at 3.4 fF each
CPAL0 PAL0 VSS 23.6f
CPAL1 PAL1 VSS 23.6f
CPAL2 PAL2 VSS 20.2f
CPAL3 PAL3 VSS 20.2f
CPAH0 PAH0 VSS 23.6f
CPAH1 PAH1 VSS 23.6f
CPAH2 PAH2 VSS 23.6f
CPAH3 PAH3 VSS 16.8f
CPBL0 PBL0 VSS 23.6f
CPBL1 PBL1 VSS 23.6f
CPBL2 PBL2 VSS 20.2f
CPBL3 PBL3 VSS 20.2f
CPBH0 PBH0 VSS 23.6f
CPBH1 PBH1 VSS 23.6f
CPBH2 PBH2 VSS 23.6f
CPBH3 PBH3 VSS 16.8f

* rows 14 and 15
* The write predecode inputs are low, as in every cycle with WE low.
XR14 PAL2 PAH3 PBL2 PBH3 VSS VSS RCLK WCLK ISO SEG1_OFF RWLA14 RWLB14 FEN14 WWL14 VDDP VSS dec_row
XR15 PAL3 PAH3 PBL3 PBH3 VSS VSS RCLK WCLK ISO SEG1_OFF RWLA15 RWLB15 FEN15 WWL15 VDDP VSS dec_row

* idle rows
* Rows 0 to 13 are never selected, so each kind of row line shares one driver held low.
XIRA VDDP RWLA_IDLE VDDP VSS inv_3
XIRB VDDP RWLB_IDLE VDDP VSS inv_3
XIFEN VDDP FEN_IDLE VDDP VSS inv_3
XIWWL VDDP WWL_IDLE VDDP VSS inv_4

* write bitlines of the measured bits
* A write flips its bitlines at the rising edge while the reads of the same cycle evaluate, and
* the drawn tile couples each write bitline into a read bitline. Bits 12 to 15 keep their data
* registers and write drivers, and the other write bitlines hold complementary levels.
XFWE WE WER WERN CKL CKLB VDDP VSS wflop
XFD12 D12 DR12 DRN12 CKL CKLB VDDP VSS wflop
XFD13 D13 DR13 DRN13 CKL CKLB VDDP VSS wflop
XFD14 D14 DR14 DRN14 CKL CKLB VDDP VSS wflop
XFD15 D15 DR15 DRN15 CKL CKLB VDDP VSS wflop
XWB1 WER WEN_N VDDP VSS inv_2
XWB2 WEN_N WEN VDDP VSS inv_8
CWEN WEN VSS 50f
* pull-down gates of the 12 write drivers left out, 48 um
CWENL WEN VSS 77f
XWD12 DR12 DRN12 WEN WBL12 WBLB12 VDDP VSS write_driver
XWD13 DR13 DRN13 WEN WBL13 WBLB13 VDDP VSS write_driver
XWD14 DR14 DRN14 WEN WBL14 WBLB14 VDDP VSS write_driver
XWD15 DR15 DRN15 WEN WBL15 WBLB15 VDDP VSS write_driver

* array
XARR WWL_IDLE WWL_IDLE WWL_IDLE WWL_IDLE WWL_IDLE WWL_IDLE WWL_IDLE WWL_IDLE WWL_IDLE WWL_IDLE WWL_IDLE WWL_IDLE WWL_IDLE WWL_IDLE WWL14 WWL15
+ RWLA_IDLE RWLA_IDLE RWLA_IDLE RWLA_IDLE RWLA_IDLE RWLA_IDLE RWLA_IDLE RWLA_IDLE RWLA_IDLE RWLA_IDLE RWLA_IDLE RWLA_IDLE RWLA_IDLE RWLA_IDLE RWLA14 RWLA15
+ RWLB_IDLE RWLB_IDLE RWLB_IDLE RWLB_IDLE RWLB_IDLE RWLB_IDLE RWLB_IDLE RWLB_IDLE RWLB_IDLE RWLB_IDLE RWLB_IDLE RWLB_IDLE RWLB_IDLE RWLB_IDLE RWLB14 RWLB15
+ FEN_IDLE FEN_IDLE FEN_IDLE FEN_IDLE FEN_IDLE FEN_IDLE FEN_IDLE FEN_IDLE FEN_IDLE FEN_IDLE FEN_IDLE FEN_IDLE FEN_IDLE FEN_IDLE FEN14 FEN15
+ VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP WBL12 WBL13 WBL14 WBL15
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS WBLB12 WBLB13 WBLB14 WBLB15
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7 RBLA8 RBLA9 RBLA10 RBLA11 RBLA12 RBLA13 RBLA14 RBLA15
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 RBLB8 RBLB9 RBLB10 RBLB11 RBLB12 RBLB13 RBLB14 RBLB15 VPWR VSS array


* read columns on the measured bits
XCA12 RBLA12 PCH_N OCLK OCLKB ISO QA12 VDDP VSS column
XCA13 RBLA13 PCH_N OCLK OCLKB ISO QA13 VDDP VSS column
XCA14 RBLA14 PCH_N OCLK OCLKB ISO QA14 VDDP VSS column
XCA15 RBLA15 PCH_N OCLK OCLKB ISO QA15 VDDP VSS column
XCB12 RBLB12 PCH_N OCLK OCLKB ISO QB12 VDDP VSS column
XCB13 RBLB13 PCH_N OCLK OCLKB ISO QB13 VDDP VSS column
XCB14 RBLB14 PCH_N OCLK OCLKB ISO QB14 VDDP VSS column
XCB15 RBLB15 PCH_N OCLK OCLKB ISO QB15 VDDP VSS column

* read columns of the other bits
* They are whole columns, so the bench draws a read's full charge from VDDP at the macro's
* clock phases and sees the header's droop at each read edge.
XCA0 RBLA0 PCH_N OCLK OCLKB ISO QA0 VDDP VSS column
XCA1 RBLA1 PCH_N OCLK OCLKB ISO QA1 VDDP VSS column
XCA2 RBLA2 PCH_N OCLK OCLKB ISO QA2 VDDP VSS column
XCA3 RBLA3 PCH_N OCLK OCLKB ISO QA3 VDDP VSS column
XCA4 RBLA4 PCH_N OCLK OCLKB ISO QA4 VDDP VSS column
XCA5 RBLA5 PCH_N OCLK OCLKB ISO QA5 VDDP VSS column
XCA6 RBLA6 PCH_N OCLK OCLKB ISO QA6 VDDP VSS column
XCA7 RBLA7 PCH_N OCLK OCLKB ISO QA7 VDDP VSS column
XCA8 RBLA8 PCH_N OCLK OCLKB ISO QA8 VDDP VSS column
XCA9 RBLA9 PCH_N OCLK OCLKB ISO QA9 VDDP VSS column
XCA10 RBLA10 PCH_N OCLK OCLKB ISO QA10 VDDP VSS column
XCA11 RBLA11 PCH_N OCLK OCLKB ISO QA11 VDDP VSS column
XCB0 RBLB0 PCH_N OCLK OCLKB ISO QB0 VDDP VSS column
XCB1 RBLB1 PCH_N OCLK OCLKB ISO QB1 VDDP VSS column
XCB2 RBLB2 PCH_N OCLK OCLKB ISO QB2 VDDP VSS column
XCB3 RBLB3 PCH_N OCLK OCLKB ISO QB3 VDDP VSS column
XCB4 RBLB4 PCH_N OCLK OCLKB ISO QB4 VDDP VSS column
XCB5 RBLB5 PCH_N OCLK OCLKB ISO QB5 VDDP VSS column
XCB6 RBLB6 PCH_N OCLK OCLKB ISO QB6 VDDP VSS column
XCB7 RBLB7 PCH_N OCLK OCLKB ISO QB7 VDDP VSS column
XCB8 RBLB8 PCH_N OCLK OCLKB ISO QB8 VDDP VSS column
XCB9 RBLB9 PCH_N OCLK OCLKB ISO QB9 VDDP VSS column
XCB10 RBLB10 PCH_N OCLK OCLKB ISO QB10 VDDP VSS column
XCB11 RBLB11 PCH_N OCLK OCLKB ISO QB11 VDDP VSS column

* 20 fF on the other outputs, as on the measured ones
CQA0 QA0 VSS 20f
CQA1 QA1 VSS 20f
CQA2 QA2 VSS 20f
CQA3 QA3 VSS 20f
CQA4 QA4 VSS 20f
CQA5 QA5 VSS 20f
CQA6 QA6 VSS 20f
CQA7 QA7 VSS 20f
CQA8 QA8 VSS 20f
CQA9 QA9 VSS 20f
CQA10 QA10 VSS 20f
CQA11 QA11 VSS 20f
CQB0 QB0 VSS 20f
CQB1 QB1 VSS 20f
CQB2 QB2 VSS 20f
CQB3 QB3 VSS 20f
CQB4 QB4 VSS 20f
CQB5 QB5 VSS 20f
CQB6 QB6 VSS 20f
CQB7 QB7 VSS 20f
CQB8 QB8 VSS 20f
CQB9 QB9 VSS 20f
CQB10 QB10 VSS 20f
CQB11 QB11 VSS 20f

* holder loads left out, at 0.42 um each
* ISO: the 14 WWL holders of rows 0 to 13
CISOL ISO VSS 9.4f
* SEG1_OFF: the 42 RWLA, RWLB and FEN holders of rows 0 to 13
CSEG1_OFFL SEG1_OFF VSS 28f
.ends

.subckt read_regfile CLK RA0 RA1 RA2 RA3 RB0 RB1 RB2 RB3 WE D12 D13 D14 D15
+ QA12 QA13 QA14 QA15 QB12 QB13 QB14 QB15 SLEEP RST_N READY VPWR VSS

* sequencer on VDD
XSEQ CLK RST_N SLEEP SEG1_N SEG2_N ISO_SEQ READY VPWR VSS sequencer

* header and isolation buffers
XHDR SEG1_N SEG2_N ISO_SEQ ISO ISON SEG1_ON SEG1_OFF VPWR VDDP VSS header

* periphery and array
XCORE CLK RA0 RA1 RA2 RA3 RB0 RB1 RB2 RB3 WE D12 D13 D14 D15
+ QA12 QA13 QA14 QA15 QB12 QB13 QB14 QB15 ISO ISON SEG1_ON SEG1_OFF VPWR VDDP VSS read_core

* isolation wire across the periphery
CISO ISO VSS 100f

* segment 1's state, to the clock block and along the decoder
CSEG1_ON SEG1_ON VSS 20f
CSEG1_OFF SEG1_OFF VSS 20f
.ends
