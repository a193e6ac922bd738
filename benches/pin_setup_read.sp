pin set-up and hold of the read addresses, RA0 and RB0 from kit buffers against the CLK pin
.include netlist/read_core.spice

* Edges of the clock source are at 5, 15, 25 and 35 ns. setup_ns and hold_ns place the
* address sources' 50% points before the 15 ns edge and after the 25 ns edge, and
* regfile/pin_timing.py measures both offsets again at the pins.

* supplies
* The macro's VDD comes through 0.5 ohm of grid and package. The bench's own cells have a supply of their own.
Vmacro vdd_src 0 {vdd}
Rmacro vdd_src vpwr 0.5
Vbench vddb 0 {vdd}

* clock through a kit clock buffer
Vclksrc clk_src 0 PWL(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd} 19.95n {vdd} 20.05n 0
+ 24.95n 0 25.05n {vdd} 29.95n {vdd} 30.05n 0 34.95n 0 35.05n {vdd})
Rclk clk_src clk_in 100
Xclkbuf clk_in 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_8
* clock pins of the 30 flops that launch the inputs in a pipeline, 1.8 fF each, and the sequencer's two
Cclkpins clk 0 54f
Cseqclk clk 0 7f

* address bit 0 of each port from kit buffers, with 0.1 ns source edges
* Port A reads row 14, then row 15 from the set-up edge to the hold edge. Port B does the
* opposite, so one run moves each address pin both ways.
Vra0_d ra0_d 0 PWL(0 0 {(15-setup_ns-0.05)*1e-9} 0 {(15-setup_ns+0.05)*1e-9} {vdd}
+ {(25+hold_ns-0.05)*1e-9} {vdd} {(25+hold_ns+0.05)*1e-9} 0)
Vrb0_d rb0_d 0 PWL(0 {vdd} {(15-setup_ns-0.05)*1e-9} {vdd} {(15-setup_ns+0.05)*1e-9} 0
+ {(25+hold_ns-0.05)*1e-9} 0 {(25+hold_ns+0.05)*1e-9} {vdd})
Xb_ra0 ra0_d 0 0 vddb vddb ra0 sky130_fd_sc_hd__buf_1
Xb_rb0 rb0_d 0 0 vddb vddb rb0 sky130_fd_sc_hd__buf_1

* address bits 1 to 3 high, from kit tie cells
Xtie_ra 0 0 vddb vddb ra_high tie_ra_low sky130_fd_sc_hd__conb_1
Xtie_rb 0 0 vddb vddb rb_high tie_rb_low sky130_fd_sc_hd__conb_1

* header on and isolation off, as after a wake
* The sequencer is left out, and its clock pins are in Cseqclk.
Xtie_hdr 0 0 vddb vddb tie_hdr_high hdr_low sky130_fd_sc_hd__conb_1
Xhdr hdr_low hdr_low hdr_low iso ison seg1_on seg1_off vpwr vddp 0 header
Ciso iso 0 100f
Cseg1_on seg1_on 0 20f
Cseg1_off seg1_off 0 20f

* read path, with WE and the data of the measured bits low
Xcore clk ra0 ra_high ra_high ra_high rb0 rb_high rb_high rb_high tie_ra_low tie_ra_low tie_ra_low tie_ra_low tie_ra_low
+ qa12 qa13 qa14 qa15 qb12 qb13 qb14 qb15 iso ison seg1_on seg1_off vpwr vddp 0 read_core

* 20 fF on every output
Cqa12 qa12 0 20f
Cqa13 qa13 0 20f
Cqa14 qa14 0 20f
Cqa15 qa15 0 20f
Cqb12 qb12 0 20f
Cqb13 qb13 0 20f
Cqb14 qb14 0 20f
Cqb15 qb15 0 20f

.option klu

* supplies up and header on
* The transients start with uic from these values. Under uic the segment gate drivers and the
* isolation buffers would start at 0 V, with ISO low and the segments off, so they start at the
* levels that their tied inputs give them.
.ic v(vpwr)={vdd} v(vddp)={vdd}
.ic v(xhdr.g1b)={vdd} v(xhdr.g1)=0 v(xhdr.g2b)={vdd} v(xhdr.g2)=0
.ic v(xhdr.isob)={vdd} v(iso)=0 v(ison)={vdd}
.ic v(seg1_on)={vdd} v(seg1_off)=0

* array contents
* Rows 0 to 13 hold ones, so every stack of an unread row leaks as in the keeper case. Rows 14
* and 15 hold 0x5FFF and 0xAFFF. On bits 12 to 15 the two rows differ, so a read of either row
* shows both a bitline that the other row would have discharged and one it would have left high.
.ic v(xcore.xarr.xt0_3.xc0_0_q)={vdd} v(xcore.xarr.xt0_3.xc0_0_qb)=0
.ic v(xcore.xarr.xt0_3.xc0_1_q)={vdd} v(xcore.xarr.xt0_3.xc0_1_qb)=0
.ic v(xcore.xarr.xt0_3.xc0_2_q)={vdd} v(xcore.xarr.xt0_3.xc0_2_qb)=0
.ic v(xcore.xarr.xt0_3.xc0_3_q)={vdd} v(xcore.xarr.xt0_3.xc0_3_qb)=0
.ic v(xcore.xarr.xt0_3.xc1_0_q)={vdd} v(xcore.xarr.xt0_3.xc1_0_qb)=0
.ic v(xcore.xarr.xt0_3.xc1_1_q)={vdd} v(xcore.xarr.xt0_3.xc1_1_qb)=0
.ic v(xcore.xarr.xt0_3.xc1_2_q)={vdd} v(xcore.xarr.xt0_3.xc1_2_qb)=0
.ic v(xcore.xarr.xt0_3.xc1_3_q)={vdd} v(xcore.xarr.xt0_3.xc1_3_qb)=0
.ic v(xcore.xarr.xt1_3.xc0_0_q)={vdd} v(xcore.xarr.xt1_3.xc0_0_qb)=0
.ic v(xcore.xarr.xt1_3.xc0_1_q)={vdd} v(xcore.xarr.xt1_3.xc0_1_qb)=0
.ic v(xcore.xarr.xt1_3.xc0_2_q)={vdd} v(xcore.xarr.xt1_3.xc0_2_qb)=0
.ic v(xcore.xarr.xt1_3.xc0_3_q)={vdd} v(xcore.xarr.xt1_3.xc0_3_qb)=0
.ic v(xcore.xarr.xt1_3.xc1_0_q)={vdd} v(xcore.xarr.xt1_3.xc1_0_qb)=0
.ic v(xcore.xarr.xt1_3.xc1_1_q)={vdd} v(xcore.xarr.xt1_3.xc1_1_qb)=0
.ic v(xcore.xarr.xt1_3.xc1_2_q)={vdd} v(xcore.xarr.xt1_3.xc1_2_qb)=0
.ic v(xcore.xarr.xt1_3.xc1_3_q)={vdd} v(xcore.xarr.xt1_3.xc1_3_qb)=0
.ic v(xcore.xarr.xt2_3.xc0_0_q)={vdd} v(xcore.xarr.xt2_3.xc0_0_qb)=0
.ic v(xcore.xarr.xt2_3.xc0_1_q)={vdd} v(xcore.xarr.xt2_3.xc0_1_qb)=0
.ic v(xcore.xarr.xt2_3.xc0_2_q)={vdd} v(xcore.xarr.xt2_3.xc0_2_qb)=0
.ic v(xcore.xarr.xt2_3.xc0_3_q)={vdd} v(xcore.xarr.xt2_3.xc0_3_qb)=0
.ic v(xcore.xarr.xt2_3.xc1_0_q)={vdd} v(xcore.xarr.xt2_3.xc1_0_qb)=0
.ic v(xcore.xarr.xt2_3.xc1_1_q)={vdd} v(xcore.xarr.xt2_3.xc1_1_qb)=0
.ic v(xcore.xarr.xt2_3.xc1_2_q)={vdd} v(xcore.xarr.xt2_3.xc1_2_qb)=0
.ic v(xcore.xarr.xt2_3.xc1_3_q)={vdd} v(xcore.xarr.xt2_3.xc1_3_qb)=0
.ic v(xcore.xarr.xt3_3.xc0_0_q)={vdd} v(xcore.xarr.xt3_3.xc0_0_qb)=0
.ic v(xcore.xarr.xt3_3.xc0_1_q)={vdd} v(xcore.xarr.xt3_3.xc0_1_qb)=0
.ic v(xcore.xarr.xt3_3.xc0_2_q)={vdd} v(xcore.xarr.xt3_3.xc0_2_qb)=0
.ic v(xcore.xarr.xt3_3.xc0_3_q)={vdd} v(xcore.xarr.xt3_3.xc0_3_qb)=0
.ic v(xcore.xarr.xt3_3.xc1_0_q)={vdd} v(xcore.xarr.xt3_3.xc1_0_qb)=0
.ic v(xcore.xarr.xt3_3.xc1_1_q)={vdd} v(xcore.xarr.xt3_3.xc1_1_qb)=0
.ic v(xcore.xarr.xt3_3.xc1_2_q)={vdd} v(xcore.xarr.xt3_3.xc1_2_qb)=0
.ic v(xcore.xarr.xt3_3.xc1_3_q)={vdd} v(xcore.xarr.xt3_3.xc1_3_qb)=0
.ic v(xcore.xarr.xt4_3.xc0_0_q)={vdd} v(xcore.xarr.xt4_3.xc0_0_qb)=0
.ic v(xcore.xarr.xt4_3.xc0_1_q)={vdd} v(xcore.xarr.xt4_3.xc0_1_qb)=0
.ic v(xcore.xarr.xt4_3.xc0_2_q)={vdd} v(xcore.xarr.xt4_3.xc0_2_qb)=0
.ic v(xcore.xarr.xt4_3.xc0_3_q)={vdd} v(xcore.xarr.xt4_3.xc0_3_qb)=0
.ic v(xcore.xarr.xt4_3.xc1_0_q)={vdd} v(xcore.xarr.xt4_3.xc1_0_qb)=0
.ic v(xcore.xarr.xt4_3.xc1_1_q)={vdd} v(xcore.xarr.xt4_3.xc1_1_qb)=0
.ic v(xcore.xarr.xt4_3.xc1_2_q)={vdd} v(xcore.xarr.xt4_3.xc1_2_qb)=0
.ic v(xcore.xarr.xt4_3.xc1_3_q)={vdd} v(xcore.xarr.xt4_3.xc1_3_qb)=0
.ic v(xcore.xarr.xt5_3.xc0_0_q)={vdd} v(xcore.xarr.xt5_3.xc0_0_qb)=0
.ic v(xcore.xarr.xt5_3.xc0_1_q)={vdd} v(xcore.xarr.xt5_3.xc0_1_qb)=0
.ic v(xcore.xarr.xt5_3.xc0_2_q)={vdd} v(xcore.xarr.xt5_3.xc0_2_qb)=0
.ic v(xcore.xarr.xt5_3.xc0_3_q)={vdd} v(xcore.xarr.xt5_3.xc0_3_qb)=0
.ic v(xcore.xarr.xt5_3.xc1_0_q)={vdd} v(xcore.xarr.xt5_3.xc1_0_qb)=0
.ic v(xcore.xarr.xt5_3.xc1_1_q)={vdd} v(xcore.xarr.xt5_3.xc1_1_qb)=0
.ic v(xcore.xarr.xt5_3.xc1_2_q)={vdd} v(xcore.xarr.xt5_3.xc1_2_qb)=0
.ic v(xcore.xarr.xt5_3.xc1_3_q)={vdd} v(xcore.xarr.xt5_3.xc1_3_qb)=0
.ic v(xcore.xarr.xt6_3.xc0_0_q)={vdd} v(xcore.xarr.xt6_3.xc0_0_qb)=0
.ic v(xcore.xarr.xt6_3.xc0_1_q)={vdd} v(xcore.xarr.xt6_3.xc0_1_qb)=0
.ic v(xcore.xarr.xt6_3.xc0_2_q)={vdd} v(xcore.xarr.xt6_3.xc0_2_qb)=0
.ic v(xcore.xarr.xt6_3.xc0_3_q)={vdd} v(xcore.xarr.xt6_3.xc0_3_qb)=0
.ic v(xcore.xarr.xt6_3.xc1_0_q)={vdd} v(xcore.xarr.xt6_3.xc1_0_qb)=0
.ic v(xcore.xarr.xt6_3.xc1_1_q)={vdd} v(xcore.xarr.xt6_3.xc1_1_qb)=0
.ic v(xcore.xarr.xt6_3.xc1_2_q)={vdd} v(xcore.xarr.xt6_3.xc1_2_qb)=0
.ic v(xcore.xarr.xt6_3.xc1_3_q)={vdd} v(xcore.xarr.xt6_3.xc1_3_qb)=0
.ic v(xcore.xarr.xt7_0.xc0_0_q)={vdd} v(xcore.xarr.xt7_0.xc0_0_qb)=0
.ic v(xcore.xarr.xt7_0.xc0_1_q)={vdd} v(xcore.xarr.xt7_0.xc0_1_qb)=0
.ic v(xcore.xarr.xt7_0.xc0_2_q)={vdd} v(xcore.xarr.xt7_0.xc0_2_qb)=0
.ic v(xcore.xarr.xt7_0.xc0_3_q)={vdd} v(xcore.xarr.xt7_0.xc0_3_qb)=0
.ic v(xcore.xarr.xt7_1.xc0_0_q)={vdd} v(xcore.xarr.xt7_1.xc0_0_qb)=0
.ic v(xcore.xarr.xt7_1.xc0_1_q)={vdd} v(xcore.xarr.xt7_1.xc0_1_qb)=0
.ic v(xcore.xarr.xt7_1.xc0_2_q)={vdd} v(xcore.xarr.xt7_1.xc0_2_qb)=0
.ic v(xcore.xarr.xt7_1.xc0_3_q)={vdd} v(xcore.xarr.xt7_1.xc0_3_qb)=0
.ic v(xcore.xarr.xt7_2.xc0_0_q)={vdd} v(xcore.xarr.xt7_2.xc0_0_qb)=0
.ic v(xcore.xarr.xt7_2.xc0_1_q)={vdd} v(xcore.xarr.xt7_2.xc0_1_qb)=0
.ic v(xcore.xarr.xt7_2.xc0_2_q)={vdd} v(xcore.xarr.xt7_2.xc0_2_qb)=0
.ic v(xcore.xarr.xt7_2.xc0_3_q)={vdd} v(xcore.xarr.xt7_2.xc0_3_qb)=0
.ic v(xcore.xarr.xt7_3.xc0_0_q)={vdd} v(xcore.xarr.xt7_3.xc0_0_qb)=0
.ic v(xcore.xarr.xt7_3.xc0_1_q)=0 v(xcore.xarr.xt7_3.xc0_1_qb)={vdd}
.ic v(xcore.xarr.xt7_3.xc0_2_q)={vdd} v(xcore.xarr.xt7_3.xc0_2_qb)=0
.ic v(xcore.xarr.xt7_3.xc0_3_q)=0 v(xcore.xarr.xt7_3.xc0_3_qb)={vdd}
.ic v(xcore.xarr.xt7_0.xc1_0_q)={vdd} v(xcore.xarr.xt7_0.xc1_0_qb)=0
.ic v(xcore.xarr.xt7_0.xc1_1_q)={vdd} v(xcore.xarr.xt7_0.xc1_1_qb)=0
.ic v(xcore.xarr.xt7_0.xc1_2_q)={vdd} v(xcore.xarr.xt7_0.xc1_2_qb)=0
.ic v(xcore.xarr.xt7_0.xc1_3_q)={vdd} v(xcore.xarr.xt7_0.xc1_3_qb)=0
.ic v(xcore.xarr.xt7_1.xc1_0_q)={vdd} v(xcore.xarr.xt7_1.xc1_0_qb)=0
.ic v(xcore.xarr.xt7_1.xc1_1_q)={vdd} v(xcore.xarr.xt7_1.xc1_1_qb)=0
.ic v(xcore.xarr.xt7_1.xc1_2_q)={vdd} v(xcore.xarr.xt7_1.xc1_2_qb)=0
.ic v(xcore.xarr.xt7_1.xc1_3_q)={vdd} v(xcore.xarr.xt7_1.xc1_3_qb)=0
.ic v(xcore.xarr.xt7_2.xc1_0_q)={vdd} v(xcore.xarr.xt7_2.xc1_0_qb)=0
.ic v(xcore.xarr.xt7_2.xc1_1_q)={vdd} v(xcore.xarr.xt7_2.xc1_1_qb)=0
.ic v(xcore.xarr.xt7_2.xc1_2_q)={vdd} v(xcore.xarr.xt7_2.xc1_2_qb)=0
.ic v(xcore.xarr.xt7_2.xc1_3_q)={vdd} v(xcore.xarr.xt7_2.xc1_3_qb)=0
.ic v(xcore.xarr.xt7_3.xc1_0_q)=0 v(xcore.xarr.xt7_3.xc1_0_qb)={vdd}
.ic v(xcore.xarr.xt7_3.xc1_1_q)={vdd} v(xcore.xarr.xt7_3.xc1_1_qb)=0
.ic v(xcore.xarr.xt7_3.xc1_2_q)=0 v(xcore.xarr.xt7_3.xc1_2_qb)={vdd}
.ic v(xcore.xarr.xt7_3.xc1_3_q)={vdd} v(xcore.xarr.xt7_3.xc1_3_qb)=0

.tran 0.02n 35.5n 0 0.5n uic

.control
save v(clk) v(ra0) v(rb0) v(qa12) v(qa13) v(qa14) v(qa15) v(qb12) v(qb13) v(qb14) v(qb15) v(xcore.rwla14) v(xcore.rwla15) v(xcore.rwlb14) v(xcore.rwlb15)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata pin_read_wave.txt v(clk) v(ra0) v(rb0) v(qa12) v(qa13) v(qa14) v(qa15) v(qb12) v(qb13) v(qb14) v(qb15) v(xcore.rwla14) v(xcore.rwla15) v(xcore.rwlb14) v(xcore.rwlb15)
.endc
.end
