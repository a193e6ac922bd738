model block: wordline drivers of rows 14 and 15 into the drawn row, and the read stack current
* Bitlines are held by sources. The first cycle reads row 15 on both ports, so all 32 stacks
* of the row sink into its four footers, and ramps every bitline down and back up while the
* wordlines are high. The second cycle reads row 15 on port A alone and the third writes it.

* supplies
* The row drivers have a supply of their own, so that its charge is theirs alone.
Vpwr vpwr 0 {vdd}
Vddp vddp 0 {vdd}
Vrow vrow 0 {vdd}
Vbench vddb 0 {vdd}

* clock through a kit clock buffer
* A long first high phase leaves time for the bitline ramps.
Vclksrc clk_src 0 PWL(0 0 1.95n 0 2.05n {vdd} 15.95n {vdd} 16.05n 0 19.95n 0 20.05n {vdd} 24.95n {vdd}
+ 25.05n 0 29.95n 0 30.05n {vdd} 34.95n {vdd} 35.05n 0 39.95n 0 40.05n {vdd})
Rclk clk_src clk_in 100
Xclkbuf clk_in 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_8

* clock tree, awake
XCLK clk vddp vddp ckl cklb rclk wclk oclk oclkb pch_n vddp 0 clock

* clock loads as in the read bench, at 1.6 fF per um of gate width
* CKL and CKLB: 21 write registers and 8 address latches; RCLK: 28 row gates; WCLK: 14;
* PCH_N, OCLK, OCLKB: 32 read columns
CCKL ckl 0 67f
CCKLB cklb 0 67f
CRCLK rclk 0 94f
CWCLK wclk 0 47f
CPCH pch_n 0 51f
COCLK oclk 0 43f
COCLKB oclkb 0 43f

* predecode lines, from inverters as in the predecode
* Row 15 is read on both ports in the first cycle, on port A alone in the second, and
* written in the third. Row 14 is never selected.
Vpa pa_n 0 PWL(0 0 26n 0 26.1n {vdd})
Vpb pb_n 0 PWL(0 0 16.5n 0 16.6n {vdd})
Vpw pw_n 0 PWL(0 {vdd} 31n {vdd} 31.1n 0 41n 0 41.1n {vdd})
XDPA pa_n pa vddb 0 inv_2
XDPB pb_n pb vddb 0 inv_2
XDPW pw_n pw vddb 0 inv_2
CPA pa 0 20f
CPB pb 0 20f
CPW pw 0 20f

* rows 14 and 15
XR14 0 pa 0 pb 0 pw rclk wclk 0 0 rwla14 rwlb14 fen14 wwl14 vrow 0 dec_row
XR15 pa pa pb pb pw pw rclk wclk 0 0 rwla15 rwlb15 fen15 wwl15 vrow 0 dec_row

* the drawn row, four tiles
* Write bitlines carry a 1, which row 15 already holds.
XT7_0 wwl14 wwl15 rwla14 rwla15 rwlb14 rwlb15 fen14 fen15 vgnd14 vgnd15 vpwr vpwr vpwr vpwr 0 0
+ 0 0 rbl rbl rbl rbl rbl rbl rbl rbl vpwr 0 tile
XT7_1 wwl14 wwl15 rwla14 rwla15 rwlb14 rwlb15 fen14 fen15 vgnd14 vgnd15 vpwr vpwr vpwr vpwr 0 0
+ 0 0 rbl rbl rbl rbl rbl rbl rbl rbl vpwr 0 tile
XT7_2 wwl14 wwl15 rwla14 rwla15 rwlb14 rwlb15 fen14 fen15 vgnd14 vgnd15 vpwr vpwr vpwr vpwr 0 0
+ 0 0 rbl rbl rbl rbl rbl rbl rbl rbl vpwr 0 tile
XT7_3 wwl14 wwl15 rwla14 rwla15 rwlb14 rwlb15 fen14 fen15 vgnd14 vgnd15 vpwr vpwr vpwr vpwr 0 0
+ 0 0 rbl rbl rbl rbla15 rbl rbl rbl rblb15 vpwr 0 tile

* bitlines
* Bit 15 of each port has its own source and its read column, whose keeper and sense load
* it. The other 30 bitlines share one source with the same waveform.
Vbla rbla15 0 PWL(0 {vdd} 5n {vdd} 9n {0.3*vdd} 13n {vdd})
Vblb rblb15 0 PWL(0 {vdd} 5n {vdd} 9n {0.3*vdd} 13n {vdd})
Vbl rbl 0 PWL(0 {vdd} 5n {vdd} 9n {0.3*vdd} 13n {vdd})
XCA15 rbla15 pch_n oclk oclkb 0 qa15 vddp 0 column
XCB15 rblb15 pch_n oclk oclkb 0 qb15 vddp 0 column
CQA15 qa15 0 20f
CQB15 qb15 0 20f

.option klu bypass=1

* row 15 holds ones, row 14 zeros
.ic v(xt7_0.xc1_0_q)={vdd} v(xt7_0.xc1_0_qb)=0 v(xt7_0.xc1_1_q)={vdd} v(xt7_0.xc1_1_qb)=0
.ic v(xt7_0.xc1_2_q)={vdd} v(xt7_0.xc1_2_qb)=0 v(xt7_0.xc1_3_q)={vdd} v(xt7_0.xc1_3_qb)=0
.ic v(xt7_1.xc1_0_q)={vdd} v(xt7_1.xc1_0_qb)=0 v(xt7_1.xc1_1_q)={vdd} v(xt7_1.xc1_1_qb)=0
.ic v(xt7_1.xc1_2_q)={vdd} v(xt7_1.xc1_2_qb)=0 v(xt7_1.xc1_3_q)={vdd} v(xt7_1.xc1_3_qb)=0
.ic v(xt7_2.xc1_0_q)={vdd} v(xt7_2.xc1_0_qb)=0 v(xt7_2.xc1_1_q)={vdd} v(xt7_2.xc1_1_qb)=0
.ic v(xt7_2.xc1_2_q)={vdd} v(xt7_2.xc1_2_qb)=0 v(xt7_2.xc1_3_q)={vdd} v(xt7_2.xc1_3_qb)=0
.ic v(xt7_3.xc1_0_q)={vdd} v(xt7_3.xc1_0_qb)=0 v(xt7_3.xc1_1_q)={vdd} v(xt7_3.xc1_1_qb)=0
.ic v(xt7_3.xc1_2_q)={vdd} v(xt7_3.xc1_2_qb)=0 v(xt7_3.xc1_3_q)={vdd} v(xt7_3.xc1_3_qb)=0
.ic v(xt7_0.xc0_0_q)=0 v(xt7_0.xc0_0_qb)={vdd} v(xt7_0.xc0_1_q)=0 v(xt7_0.xc0_1_qb)={vdd}
.ic v(xt7_0.xc0_2_q)=0 v(xt7_0.xc0_2_qb)={vdd} v(xt7_0.xc0_3_q)=0 v(xt7_0.xc0_3_qb)={vdd}
.ic v(xt7_1.xc0_0_q)=0 v(xt7_1.xc0_0_qb)={vdd} v(xt7_1.xc0_1_q)=0 v(xt7_1.xc0_1_qb)={vdd}
.ic v(xt7_1.xc0_2_q)=0 v(xt7_1.xc0_2_qb)={vdd} v(xt7_1.xc0_3_q)=0 v(xt7_1.xc0_3_qb)={vdd}
.ic v(xt7_2.xc0_0_q)=0 v(xt7_2.xc0_0_qb)={vdd} v(xt7_2.xc0_1_q)=0 v(xt7_2.xc0_1_qb)={vdd}
.ic v(xt7_2.xc0_2_q)=0 v(xt7_2.xc0_2_qb)={vdd} v(xt7_2.xc0_3_q)=0 v(xt7_2.xc0_3_qb)={vdd}
.ic v(xt7_3.xc0_0_q)=0 v(xt7_3.xc0_0_qb)={vdd} v(xt7_3.xc0_1_q)=0 v(xt7_3.xc0_1_qb)={vdd}
.ic v(xt7_3.xc0_2_q)=0 v(xt7_3.xc0_2_qb)={vdd} v(xt7_3.xc0_3_q)=0 v(xt7_3.xc0_3_qb)={vdd}

.tran 0.02n 45n 0 0.2n uic

.control
save v(clk) v(rclk) v(rwla15) v(rwlb15) v(wwl15) v(rbla15) v(rblb15) v(xca15.so) v(xcb15.so)
+ i(vbla) i(vblb) i(vrow)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata row_wave.txt v(clk) v(rclk) v(rwla15) v(rwlb15) v(wwl15) v(rbla15) v(rblb15) v(xca15.so)
+ v(xcb15.so) i(vbla) i(vblb) i(vrow)
.endc
.end
