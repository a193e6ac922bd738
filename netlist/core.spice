* core

.subckt core CLK RA0 RA1 RA2 RA3 RB0 RB1 RB2 RB3 WA0 WA1 WA2 WA3 WE D0 D1 D2
+ D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 QA0 QA1 QA2
+ QA3 QA4 QA5 QA6 QA7 QA8 QA9 QA10 QA11 QA12 QA13 QA14 QA15 QB0 QB1 QB2
+ QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15 ISO ISON SEG1_ON SEG1_OFF VPWR
+ VDDP VSS

* clocks
XCLK CLK SEG1_ON ISON CKL CKLB RCLK WCLK OCLK OCLKB PCH_N VDDP VSS clock

* input registers
XREG RA0 RA1 RA2 RA3 RB0 RB1 RB2 RB3 WA0 WA1 WA2 WA3 WE D0 D1 D2
+ D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 CKL CKLB LA0
+ LA0B LA1 LA1B LA2 LA2B LA3 LA3B LB0 LB0B LB1 LB1B LB2 LB2B LB3 LB3B WR0
+ WR0B WR1 WR1B WR2 WR2B WR3 WR3B WER WEN DR0 DR1 DR2 DR3 DR4 DR5 DR6
+ DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 DRN0 DRN1 DRN2 DRN3 DRN4 DRN5 DRN6
+ DRN7 DRN8 DRN9 DRN10 DRN11 DRN12 DRN13 DRN14 DRN15 VDDP VSS
+ registers

* decoder
XDEC LA0 LA0B LA1 LA1B LA2 LA2B LA3 LA3B LB0 LB0B LB1 LB1B LB2 LB2B LB3 LB3B
+ WR0 WR0B WR1 WR1B WR2 WR2B WR3 WR3B WER RCLK WCLK ISO SEG1_OFF RWLA0 RWLA1 RWLA2 RWLA3
+ RWLA4 RWLA5 RWLA6 RWLA7 RWLA8 RWLA9 RWLA10 RWLA11 RWLA12 RWLA13 RWLA14 RWLA15 RWLB0 RWLB1 RWLB2 RWLB3
+ RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15 FEN0 FEN1 FEN2 FEN3
+ FEN4 FEN5 FEN6 FEN7 FEN8 FEN9 FEN10 FEN11 FEN12 FEN13 FEN14 FEN15 WWL0 WWL1 WWL2 WWL3
+ WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDDP VSS
+ decoder

* array on VDD
* The always-on supply is VPWR in every netlist. signoff defines a parameter vdd, and ngspice's
* HSPICE mode can read a net named VDD in a long instance line as {vdd}, a floating local node.
XARR WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWLA0 RWLA1 RWLA2 RWLA3 RWLA4 RWLA5 RWLA6 RWLA7 RWLA8 RWLA9 RWLA10 RWLA11 RWLA12 RWLA13 RWLA14 RWLA15
+ RWLB0 RWLB1 RWLB2 RWLB3 RWLB4 RWLB5 RWLB6 RWLB7 RWLB8 RWLB9 RWLB10 RWLB11 RWLB12 RWLB13 RWLB14 RWLB15
+ FEN0 FEN1 FEN2 FEN3 FEN4 FEN5 FEN6 FEN7 FEN8 FEN9 FEN10 FEN11 FEN12 FEN13 FEN14 FEN15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ RBLA0 RBLA1 RBLA2 RBLA3 RBLA4 RBLA5 RBLA6 RBLA7 RBLA8 RBLA9 RBLA10 RBLA11 RBLA12 RBLA13 RBLA14 RBLA15
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 RBLB8 RBLB9 RBLB10 RBLB11 RBLB12 RBLB13 RBLB14 RBLB15 VPWR VSS array

* read columns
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
XCA12 RBLA12 PCH_N OCLK OCLKB ISO QA12 VDDP VSS column
XCA13 RBLA13 PCH_N OCLK OCLKB ISO QA13 VDDP VSS column
XCA14 RBLA14 PCH_N OCLK OCLKB ISO QA14 VDDP VSS column
XCA15 RBLA15 PCH_N OCLK OCLKB ISO QA15 VDDP VSS column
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
XCB12 RBLB12 PCH_N OCLK OCLKB ISO QB12 VDDP VSS column
XCB13 RBLB13 PCH_N OCLK OCLKB ISO QB13 VDDP VSS column
XCB14 RBLB14 PCH_N OCLK OCLKB ISO QB14 VDDP VSS column
XCB15 RBLB15 PCH_N OCLK OCLKB ISO QB15 VDDP VSS column

* write drivers
XWD0 DR0 DRN0 WEN WBL0 WBLB0 VDDP VSS write_driver
XWD1 DR1 DRN1 WEN WBL1 WBLB1 VDDP VSS write_driver
XWD2 DR2 DRN2 WEN WBL2 WBLB2 VDDP VSS write_driver
XWD3 DR3 DRN3 WEN WBL3 WBLB3 VDDP VSS write_driver
XWD4 DR4 DRN4 WEN WBL4 WBLB4 VDDP VSS write_driver
XWD5 DR5 DRN5 WEN WBL5 WBLB5 VDDP VSS write_driver
XWD6 DR6 DRN6 WEN WBL6 WBLB6 VDDP VSS write_driver
XWD7 DR7 DRN7 WEN WBL7 WBLB7 VDDP VSS write_driver
XWD8 DR8 DRN8 WEN WBL8 WBLB8 VDDP VSS write_driver
XWD9 DR9 DRN9 WEN WBL9 WBLB9 VDDP VSS write_driver
XWD10 DR10 DRN10 WEN WBL10 WBLB10 VDDP VSS write_driver
XWD11 DR11 DRN11 WEN WBL11 WBLB11 VDDP VSS write_driver
XWD12 DR12 DRN12 WEN WBL12 WBLB12 VDDP VSS write_driver
XWD13 DR13 DRN13 WEN WBL13 WBLB13 VDDP VSS write_driver
XWD14 DR14 DRN14 WEN WBL14 WBLB14 VDDP VSS write_driver
XWD15 DR15 DRN15 WEN WBL15 WBLB15 VDDP VSS write_driver
.ends
