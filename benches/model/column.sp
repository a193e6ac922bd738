model block: the far read column of 16 cells with its read and write periphery
* Eight drawn tiles make bits 12 to 15 of every row. Bits 12 to 14 read through whole read
* columns. Bit 15 of each port is held by a source that ramps it for its capacitance, and its
* row 15 cell adds the stack current that brings the footer's load to that of a whole row.
* Row 13 is written with zeros in the cycles of 5 and 15 ns, first flipping the write
* bitlines and the cells, then nothing. Row 15 holds ones and row 14 zeros, and reads of rows
* 14, 15, 15 and 14 at 25 to 55 ns give every pair of consecutive outputs once. The writes come
* first because a write bitline that flips couples into the read bitlines beside it.

* supplies
* Read columns, forced columns, write drivers, data registers, array and the bench's own drivers
* each have a supply, so that each block's charge is its own.
Vcol vcol 0 {vdd}
Vcolf vcolf 0 {vdd}
Vwd vwd 0 {vdd}
Vreg vreg 0 {vdd}
Vpwr vpwr 0 {vdd}
Vdrv vdrv 0 {vdd}

* column clocks in the order that the clock tree gives them
* Precharge turns off and the output latch opens at each rising edge, and the latch closes
* before precharge turns on after the falling edge. They run from the 25 ns edge, and
* precharge is also off from 2 to 5 ns for the ramps.
Vpch pch_in 0 PWL(0 {vdd} 2.00n {vdd} 2.05n 0 5.00n 0 5.05n {vdd} 25.10n {vdd} 25.15n 0 30.25n 0
+ 30.30n {vdd} 35.10n {vdd} 35.15n 0 40.25n 0 40.30n {vdd} 45.10n {vdd} 45.15n 0 50.25n 0
+ 50.30n {vdd} 55.10n {vdd} 55.15n 0 60.25n 0 60.30n {vdd})
Voclk oclk_in 0 PWL(0 {vdd} 25.15n {vdd} 25.20n 0 30.15n 0 30.20n {vdd} 35.15n {vdd} 35.20n 0
+ 40.15n 0 40.20n {vdd} 45.15n {vdd} 45.20n 0 50.15n 0 50.20n {vdd} 55.15n {vdd} 55.20n 0 60.15n 0
+ 60.20n {vdd})
XDPCH pch_in pch_n vdrv 0 inv_6
XDO1 oclk_in oclk vdrv 0 inv_3
XDO2 oclk oclkb vdrv 0 inv_3

* row lines, as from the row drivers
Vsel14 sel14_in 0 PWL(0 {vdd} 25.35n {vdd} 25.40n 0 30.10n 0 30.15n {vdd} 55.35n {vdd} 55.40n 0
+ 60.10n 0 60.15n {vdd})
Vsel15 sel15_in 0 PWL(0 {vdd} 35.35n {vdd} 35.40n 0 40.10n 0 40.15n {vdd} 45.35n {vdd} 45.40n 0
+ 50.10n 0 50.15n {vdd})
Vwwl13 wwl13_in 0 PWL(0 {vdd} 10.20n {vdd} 10.25n 0 15.10n 0 15.15n {vdd} 20.20n {vdd} 20.25n 0
+ 25.10n 0 25.15n {vdd})
XDRA14 sel14_in rwla14 vdrv 0 inv_3
XDRB14 sel14_in rwlb14 vdrv 0 inv_3
XDF14 sel14_in fen14 vdrv 0 inv_3
XDRA15 sel15_in rwla15 vdrv 0 inv_3
XDRB15 sel15_in rwlb15 vdrv 0 inv_3
XDF15 sel15_in fen15 vdrv 0 inv_3
XDW13 wwl13_in wwl13 vdrv 0 inv_4

* register clocks, CKLB from the pin and CKL a stage later
* A short pulse at 1 ns loads the first data, and the edges run from 5 ns.
Vclk clk 0 PWL(0 0 0.95n 0 1.05n {vdd} 2.95n {vdd} 3.05n 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0
+ 14.95n 0 15.05n {vdd} 19.95n {vdd} 20.05n 0 24.95n 0 25.05n {vdd} 29.95n {vdd} 30.05n 0 34.95n 0
+ 35.05n {vdd} 39.95n {vdd} 40.05n 0 44.95n 0 45.05n {vdd} 49.95n {vdd} 50.05n 0 54.95n 0
+ 55.05n {vdd} 59.95n {vdd} 60.05n 0)
XDCKLB clk cklb vdrv 0 inv_8
XDCKB clk clkb vdrv 0 inv_3
XDCKL clkb ckl vdrv 0 inv_8

* write data, a 1 at 1 ns and a 0 at 5 and 15 ns
* Bit 15 has its own data register, whose charge is a column's share. The bench's inverters
* stand in for the other three.
Vd d_in 0 PWL(0 0 3n 0 3.1n {vdd})
XDD d_in d vdrv 0 inv_2
XFD15 d dr15 drn15 ckl cklb vreg 0 wflop
Vdr dr_in 0 PWL(0 0 5.50n 0 5.55n {vdd})
XDDR dr_in dr vdrv 0 inv_2
XDDRN dr drn vdrv 0 inv_2

* write enable, as from the WE register, set in the cycles of 5 and 15 ns
Vwen wen_in 0 PWL(0 {vdd} 5.50n {vdd} 5.55n 0 25.50n 0 25.55n {vdd})
XDWEN wen_in wen vdrv 0 inv_8

* far tile column
XT0_3 0 0 0 0 0 0 0 0 vg0 vg1 wbl12 wbl13 wbl14 wbl15 wblb12 wblb13
+ wblb14 wblb15 rbla12 rbla13 rbla14 rbla15 rblb12 rblb13 rblb14 rblb15 vpwr 0 tile
XT1_3 0 0 0 0 0 0 0 0 vg2 vg3 wbl12 wbl13 wbl14 wbl15 wblb12 wblb13
+ wblb14 wblb15 rbla12 rbla13 rbla14 rbla15 rblb12 rblb13 rblb14 rblb15 vpwr 0 tile
XT2_3 0 0 0 0 0 0 0 0 vg4 vg5 wbl12 wbl13 wbl14 wbl15 wblb12 wblb13
+ wblb14 wblb15 rbla12 rbla13 rbla14 rbla15 rblb12 rblb13 rblb14 rblb15 vpwr 0 tile
XT3_3 0 0 0 0 0 0 0 0 vg6 vg7 wbl12 wbl13 wbl14 wbl15 wblb12 wblb13
+ wblb14 wblb15 rbla12 rbla13 rbla14 rbla15 rblb12 rblb13 rblb14 rblb15 vpwr 0 tile
XT4_3 0 0 0 0 0 0 0 0 vg8 vg9 wbl12 wbl13 wbl14 wbl15 wblb12 wblb13
+ wblb14 wblb15 rbla12 rbla13 rbla14 rbla15 rblb12 rblb13 rblb14 rblb15 vpwr 0 tile
XT5_3 0 0 0 0 0 0 0 0 vg10 vg11 wbl12 wbl13 wbl14 wbl15 wblb12 wblb13
+ wblb14 wblb15 rbla12 rbla13 rbla14 rbla15 rblb12 rblb13 rblb14 rblb15 vpwr 0 tile
XT6_3 0 wwl13 0 0 0 0 0 0 vg12 vg13 wbl12 wbl13 wbl14 wbl15 wblb12 wblb13
+ wblb14 wblb15 rbla12 rbla13 rbla14 rbla15 rblb12 rblb13 rblb14 rblb15 vpwr 0 tile
XT7_3 0 0 rwla14 rwla15 rwlb14 rwlb15 fen14 fen15 vgnd14 vgnd15 wbl12 wbl13 wbl14 wbl15 wblb12 wblb13
+ wblb14 wblb15 rbla12 rbla13 rbla14 rbla15 rblb12 rblb13 rblb14 rblb15 vpwr 0 tile

* read columns into 20 fF
XCA12 rbla12 pch_n oclk oclkb 0 qa12 vcol 0 column
XCA13 rbla13 pch_n oclk oclkb 0 qa13 vcol 0 column
XCA14 rbla14 pch_n oclk oclkb 0 qa14 vcol 0 column
XCB12 rblb12 pch_n oclk oclkb 0 qb12 vcol 0 column
XCB13 rblb13 pch_n oclk oclkb 0 qb13 vcol 0 column
XCB14 rblb14 pch_n oclk oclkb 0 qb14 vcol 0 column
CQA12 qa12 0 20f
CQA13 qa13 0 20f
CQA14 qa14 0 20f
CQB12 qb12 0 20f
CQB13 qb13 0 20f
CQB14 qb14 0 20f

* bit 15, ramped from the precharge level and back while precharge is off
* Each 50 ps step of the ramps is a breakpoint, so the currents are sampled finely there.
VFA rbla15 0 PWL(0 {vdd} 2.20n {vdd} 2.25n {0.965*vdd} 2.30n {0.930*vdd} 2.35n {0.895*vdd}
+ 2.40n {0.860*vdd} 2.45n {0.825*vdd} 2.50n {0.790*vdd} 2.55n {0.755*vdd} 2.60n {0.720*vdd}
+ 2.65n {0.685*vdd} 2.70n {0.650*vdd} 2.75n {0.615*vdd} 2.80n {0.580*vdd} 2.85n {0.545*vdd}
+ 2.90n {0.510*vdd} 2.95n {0.475*vdd} 3.00n {0.440*vdd} 3.05n {0.405*vdd} 3.10n {0.370*vdd}
+ 3.15n {0.335*vdd} 3.20n {0.300*vdd} 3.25n {0.335*vdd} 3.30n {0.370*vdd} 3.35n {0.405*vdd}
+ 3.40n {0.440*vdd} 3.45n {0.475*vdd} 3.50n {0.510*vdd} 3.55n {0.545*vdd} 3.60n {0.580*vdd}
+ 3.65n {0.615*vdd} 3.70n {0.650*vdd} 3.75n {0.685*vdd} 3.80n {0.720*vdd} 3.85n {0.755*vdd}
+ 3.90n {0.790*vdd} 3.95n {0.825*vdd} 4.00n {0.860*vdd} 4.05n {0.895*vdd} 4.10n {0.930*vdd}
+ 4.15n {0.965*vdd} 4.20n {1.000*vdd})
VFB rblb15 0 PWL(0 {vdd} 2.20n {vdd} 2.25n {0.965*vdd} 2.30n {0.930*vdd} 2.35n {0.895*vdd}
+ 2.40n {0.860*vdd} 2.45n {0.825*vdd} 2.50n {0.790*vdd} 2.55n {0.755*vdd} 2.60n {0.720*vdd}
+ 2.65n {0.685*vdd} 2.70n {0.650*vdd} 2.75n {0.615*vdd} 2.80n {0.580*vdd} 2.85n {0.545*vdd}
+ 2.90n {0.510*vdd} 2.95n {0.475*vdd} 3.00n {0.440*vdd} 3.05n {0.405*vdd} 3.10n {0.370*vdd}
+ 3.15n {0.335*vdd} 3.20n {0.300*vdd} 3.25n {0.335*vdd} 3.30n {0.370*vdd} 3.35n {0.405*vdd}
+ 3.40n {0.440*vdd} 3.45n {0.475*vdd} 3.50n {0.510*vdd} 3.55n {0.545*vdd} 3.60n {0.580*vdd}
+ 3.65n {0.615*vdd} 3.70n {0.650*vdd} 3.75n {0.685*vdd} 3.80n {0.720*vdd} 3.85n {0.755*vdd}
+ 3.90n {0.790*vdd} 3.95n {0.825*vdd} 4.00n {0.860*vdd} 4.05n {0.895*vdd} 4.10n {0.930*vdd}
+ 4.15n {0.965*vdd} 4.20n {1.000*vdd})
XCA15 rbla15 pch_n oclk oclkb 0 qa15 vcolf 0 column
XCB15 rblb15 pch_n oclk oclkb 0 qb15 vcolf 0 column
CQA15 qa15 0 20f
CQB15 qb15 0 20f

* write drivers
XWD12 dr drn wen wbl12 wblb12 vwd 0 write_driver
XWD13 dr drn wen wbl13 wblb13 vwd 0 write_driver
XWD14 dr drn wen wbl14 wblb14 vwd 0 write_driver
XWD15 dr15 drn15 wen wbl15 wblb15 vwd 0 write_driver

.option klu bypass=1

* contents, bitlines and write bitlines at power-up
* Every row holds ones, as in the read bench, except row 14. The write bitlines hold the
* last write's data, a 1.
.ic v(xt0_3.xc0_0_q)={vdd} v(xt0_3.xc0_0_qb)=0 v(xt0_3.xc0_1_q)={vdd} v(xt0_3.xc0_1_qb)=0
.ic v(xt0_3.xc0_2_q)={vdd} v(xt0_3.xc0_2_qb)=0 v(xt0_3.xc0_3_q)={vdd} v(xt0_3.xc0_3_qb)=0
.ic v(xt0_3.xc1_0_q)={vdd} v(xt0_3.xc1_0_qb)=0 v(xt0_3.xc1_1_q)={vdd} v(xt0_3.xc1_1_qb)=0
.ic v(xt0_3.xc1_2_q)={vdd} v(xt0_3.xc1_2_qb)=0 v(xt0_3.xc1_3_q)={vdd} v(xt0_3.xc1_3_qb)=0
.ic v(xt1_3.xc0_0_q)={vdd} v(xt1_3.xc0_0_qb)=0 v(xt1_3.xc0_1_q)={vdd} v(xt1_3.xc0_1_qb)=0
.ic v(xt1_3.xc0_2_q)={vdd} v(xt1_3.xc0_2_qb)=0 v(xt1_3.xc0_3_q)={vdd} v(xt1_3.xc0_3_qb)=0
.ic v(xt1_3.xc1_0_q)={vdd} v(xt1_3.xc1_0_qb)=0 v(xt1_3.xc1_1_q)={vdd} v(xt1_3.xc1_1_qb)=0
.ic v(xt1_3.xc1_2_q)={vdd} v(xt1_3.xc1_2_qb)=0 v(xt1_3.xc1_3_q)={vdd} v(xt1_3.xc1_3_qb)=0
.ic v(xt2_3.xc0_0_q)={vdd} v(xt2_3.xc0_0_qb)=0 v(xt2_3.xc0_1_q)={vdd} v(xt2_3.xc0_1_qb)=0
.ic v(xt2_3.xc0_2_q)={vdd} v(xt2_3.xc0_2_qb)=0 v(xt2_3.xc0_3_q)={vdd} v(xt2_3.xc0_3_qb)=0
.ic v(xt2_3.xc1_0_q)={vdd} v(xt2_3.xc1_0_qb)=0 v(xt2_3.xc1_1_q)={vdd} v(xt2_3.xc1_1_qb)=0
.ic v(xt2_3.xc1_2_q)={vdd} v(xt2_3.xc1_2_qb)=0 v(xt2_3.xc1_3_q)={vdd} v(xt2_3.xc1_3_qb)=0
.ic v(xt3_3.xc0_0_q)={vdd} v(xt3_3.xc0_0_qb)=0 v(xt3_3.xc0_1_q)={vdd} v(xt3_3.xc0_1_qb)=0
.ic v(xt3_3.xc0_2_q)={vdd} v(xt3_3.xc0_2_qb)=0 v(xt3_3.xc0_3_q)={vdd} v(xt3_3.xc0_3_qb)=0
.ic v(xt3_3.xc1_0_q)={vdd} v(xt3_3.xc1_0_qb)=0 v(xt3_3.xc1_1_q)={vdd} v(xt3_3.xc1_1_qb)=0
.ic v(xt3_3.xc1_2_q)={vdd} v(xt3_3.xc1_2_qb)=0 v(xt3_3.xc1_3_q)={vdd} v(xt3_3.xc1_3_qb)=0
.ic v(xt4_3.xc0_0_q)={vdd} v(xt4_3.xc0_0_qb)=0 v(xt4_3.xc0_1_q)={vdd} v(xt4_3.xc0_1_qb)=0
.ic v(xt4_3.xc0_2_q)={vdd} v(xt4_3.xc0_2_qb)=0 v(xt4_3.xc0_3_q)={vdd} v(xt4_3.xc0_3_qb)=0
.ic v(xt4_3.xc1_0_q)={vdd} v(xt4_3.xc1_0_qb)=0 v(xt4_3.xc1_1_q)={vdd} v(xt4_3.xc1_1_qb)=0
.ic v(xt4_3.xc1_2_q)={vdd} v(xt4_3.xc1_2_qb)=0 v(xt4_3.xc1_3_q)={vdd} v(xt4_3.xc1_3_qb)=0
.ic v(xt5_3.xc0_0_q)={vdd} v(xt5_3.xc0_0_qb)=0 v(xt5_3.xc0_1_q)={vdd} v(xt5_3.xc0_1_qb)=0
.ic v(xt5_3.xc0_2_q)={vdd} v(xt5_3.xc0_2_qb)=0 v(xt5_3.xc0_3_q)={vdd} v(xt5_3.xc0_3_qb)=0
.ic v(xt5_3.xc1_0_q)={vdd} v(xt5_3.xc1_0_qb)=0 v(xt5_3.xc1_1_q)={vdd} v(xt5_3.xc1_1_qb)=0
.ic v(xt5_3.xc1_2_q)={vdd} v(xt5_3.xc1_2_qb)=0 v(xt5_3.xc1_3_q)={vdd} v(xt5_3.xc1_3_qb)=0
.ic v(xt6_3.xc0_0_q)={vdd} v(xt6_3.xc0_0_qb)=0 v(xt6_3.xc0_1_q)={vdd} v(xt6_3.xc0_1_qb)=0
.ic v(xt6_3.xc0_2_q)={vdd} v(xt6_3.xc0_2_qb)=0 v(xt6_3.xc0_3_q)={vdd} v(xt6_3.xc0_3_qb)=0
.ic v(xt6_3.xc1_0_q)={vdd} v(xt6_3.xc1_0_qb)=0 v(xt6_3.xc1_1_q)={vdd} v(xt6_3.xc1_1_qb)=0
.ic v(xt6_3.xc1_2_q)={vdd} v(xt6_3.xc1_2_qb)=0 v(xt6_3.xc1_3_q)={vdd} v(xt6_3.xc1_3_qb)=0
.ic v(xt7_3.xc0_0_q)=0 v(xt7_3.xc0_0_qb)={vdd} v(xt7_3.xc0_1_q)=0 v(xt7_3.xc0_1_qb)={vdd}
.ic v(xt7_3.xc0_2_q)=0 v(xt7_3.xc0_2_qb)={vdd} v(xt7_3.xc0_3_q)=0 v(xt7_3.xc0_3_qb)={vdd}
.ic v(xt7_3.xc1_0_q)={vdd} v(xt7_3.xc1_0_qb)=0 v(xt7_3.xc1_1_q)={vdd} v(xt7_3.xc1_1_qb)=0
.ic v(xt7_3.xc1_2_q)={vdd} v(xt7_3.xc1_2_qb)=0 v(xt7_3.xc1_3_q)={vdd} v(xt7_3.xc1_3_qb)=0
.ic v(rbla12)={vdd} v(rbla13)={vdd} v(rbla14)={vdd} v(rblb12)={vdd} v(rblb13)={vdd} v(rblb14)={vdd}
.ic v(wbl12)={vdd} v(wblb12)=0 v(wbl13)={vdd} v(wblb13)=0 v(wbl14)={vdd} v(wblb14)=0 v(wbl15)={vdd} v(wblb15)=0

.tran 0.02n 65n 0 0.5n uic

.control
save v(rbla12) v(rblb12) v(rbla13) v(rblb13) v(rbla14) v(rblb14) v(qa12) v(qb12) v(qa13) v(qb13) v(qa14) v(qb14)
+ v(rbla15) v(rblb15) v(oclk) v(wen) v(wwl13) v(xt6_3.xc1_3_q) i(vfa) i(vfb) i(vcol) i(vwd) i(vreg) i(vpwr)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata column_wave.txt v(rbla12) v(rblb12) v(rbla13) v(rblb13) v(rbla14) v(rblb14) v(qa12) v(qb12) v(qa13) v(qb13) v(qa14) v(qb14)
+ v(rbla15) v(rblb15) v(oclk) v(wen) v(wwl13) v(xt6_3.xc1_3_q) i(vfa) i(vfb) i(vcol) i(vwd) i(vreg) i(vpwr)
.endc
.end
