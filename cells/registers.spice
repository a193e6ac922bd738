* registers

.subckt registers RA0 RA1 RA2 RA3 RB0 RB1 RB2 RB3 WA0 WA1 WA2 WA3 WE
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ CKL CKLB
+ LA0 LA0B LA1 LA1B LA2 LA2B LA3 LA3B LB0 LB0B LB1 LB1B LB2 LB2B LB3 LB3B
+ WR0 WR0B WR1 WR1B WR2 WR2B WR3 WR3B WER WEN DR0 DR1 DR2 DR3 DR4 DR5
+ DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 DRN0 DRN1 DRN2 DRN3 DRN4 DRN5
+ DRN6 DRN7 DRN8 DRN9 DRN10 DRN11 DRN12 DRN13 DRN14 DRN15
+ VDDP VSS

* read address latches
XLRA0 RA0 LA0 LA0B CKL CKLB VDDP VSS rlatch
XLRA1 RA1 LA1 LA1B CKL CKLB VDDP VSS rlatch
XLRA2 RA2 LA2 LA2B CKL CKLB VDDP VSS rlatch
XLRA3 RA3 LA3 LA3B CKL CKLB VDDP VSS rlatch
XLRB0 RB0 LB0 LB0B CKL CKLB VDDP VSS rlatch
XLRB1 RB1 LB1 LB1B CKL CKLB VDDP VSS rlatch
XLRB2 RB2 LB2 LB2B CKL CKLB VDDP VSS rlatch
XLRB3 RB3 LB3 LB3B CKL CKLB VDDP VSS rlatch

* write address and enable
XFWA0 WA0 WR0 WR0B CKL CKLB VDDP VSS wflop
XFWA1 WA1 WR1 WR1B CKL CKLB VDDP VSS wflop
XFWA2 WA2 WR2 WR2B CKL CKLB VDDP VSS wflop
XFWA3 WA3 WR3 WR3B CKL CKLB VDDP VSS wflop
XFWE WE WER WERN CKL CKLB VDDP VSS wflop

* write data
XFD0 D0 DR0 DRN0 CKL CKLB VDDP VSS wflop
XFD1 D1 DR1 DRN1 CKL CKLB VDDP VSS wflop
XFD2 D2 DR2 DRN2 CKL CKLB VDDP VSS wflop
XFD3 D3 DR3 DRN3 CKL CKLB VDDP VSS wflop
XFD4 D4 DR4 DRN4 CKL CKLB VDDP VSS wflop
XFD5 D5 DR5 DRN5 CKL CKLB VDDP VSS wflop
XFD6 D6 DR6 DRN6 CKL CKLB VDDP VSS wflop
XFD7 D7 DR7 DRN7 CKL CKLB VDDP VSS wflop
XFD8 D8 DR8 DRN8 CKL CKLB VDDP VSS wflop
XFD9 D9 DR9 DRN9 CKL CKLB VDDP VSS wflop
XFD10 D10 DR10 DRN10 CKL CKLB VDDP VSS wflop
XFD11 D11 DR11 DRN11 CKL CKLB VDDP VSS wflop
XFD12 D12 DR12 DRN12 CKL CKLB VDDP VSS wflop
XFD13 D13 DR13 DRN13 CKL CKLB VDDP VSS wflop
XFD14 D14 DR14 DRN14 CKL CKLB VDDP VSS wflop
XFD15 D15 DR15 DRN15 CKL CKLB VDDP VSS wflop

* write enable buffer
* 32 pull-down gates of 2 um and 50 um of wire, about 140 fF
XWB1 WER WEN_N VDDP VSS inv_2
XWB2 WEN_N WEN VDDP VSS inv_8
CWEN WEN VSS 50f

* address and data wire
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
CWR0 WR0 VSS 5f
CWR0B WR0B VSS 5f
CWR1 WR1 VSS 5f
CWR1B WR1B VSS 5f
CWR2 WR2 VSS 5f
CWR2B WR2B VSS 5f
CWR3 WR3 VSS 5f
CWR3B WR3B VSS 5f
.ends
