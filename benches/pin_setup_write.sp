pin set-up and hold of the write address, data and enable, from kit buffers against the CLK pin
.include netlist/write_core.spice

* Edges of the clock source are at 5, 15, ... 105 ns, and every edge up to 95 ns writes or
* must not write. The 5 ns edge is a plain write that checks the bench. The parameters place
* each source's 50% point against the source clock edge (set-up before it, hold after it), and
* regfile/pin_timing.py measures the offsets again at the pins.
*   15 ns  data: D12 and D13 change d_setup_ns before the edge, D14 and D15 d_hold_ns after
*   25 ns  WA0 rises wa_setup_ns before the edge (row 15)
*   35 ns  WA0 falls wa_setup_ns before the edge (row 14)
*   45 ns  WA0 rises wa_hold_ns after the edge (row 14)
*   55 ns  WA0 falls wa_hold_ns after the edge (row 15)
*   65 ns  WE falls we_hold_ns after the edge (write)
*   75 ns  WE rises we_hold_ns after the edge (no write)
*   85 ns  WE falls we_setup_ns before the edge (no write)
*   95 ns  WE rises we_setup_ns before the edge (write)
* Every other input change comes at a falling edge, 5 ns from both rising edges. Each write
* flips every bit of its row, and the data always differs from the row that must keep its word.

* supplies
* The macro's VDD comes through 0.5 ohm of grid and package. The bench's own cells have a supply of their own.
Vmacro vdd_src 0 {vdd}
Rmacro vdd_src vpwr 0.5
Vbench vddb 0 {vdd}

* clock through a kit clock buffer
Vclksrc clk_src 0 PWL(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd} 19.95n {vdd} 20.05n 0
+ 24.95n 0 25.05n {vdd} 29.95n {vdd} 30.05n 0 34.95n 0 35.05n {vdd} 39.95n {vdd} 40.05n 0
+ 44.95n 0 45.05n {vdd} 49.95n {vdd} 50.05n 0 54.95n 0 55.05n {vdd} 59.95n {vdd} 60.05n 0
+ 64.95n 0 65.05n {vdd} 69.95n {vdd} 70.05n 0 74.95n 0 75.05n {vdd} 79.95n {vdd} 80.05n 0
+ 84.95n 0 85.05n {vdd} 89.95n {vdd} 90.05n 0 94.95n 0 95.05n {vdd} 99.95n {vdd} 100.05n 0
+ 104.95n 0 105.05n {vdd})
Rclk clk_src clk_in 100
Xclkbuf clk_in 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_8
* clock pins of the 30 flops that launch the inputs in a pipeline, 1.8 fF each, and the sequencer's two
Cclkpins clk 0 54f
Cseqclk clk 0 7f

* write enable, address bit 0 and data bits 12 to 15 from kit buffers, with 0.1 ns source edges
Vwe_d we_d 0 PWL(0 {vdd} {(65+we_hold_ns-0.05)*1e-9} {vdd} {(65+we_hold_ns+0.05)*1e-9} 0
+ {(75+we_hold_ns-0.05)*1e-9} 0 {(75+we_hold_ns+0.05)*1e-9} {vdd}
+ {(85-we_setup_ns-0.05)*1e-9} {vdd} {(85-we_setup_ns+0.05)*1e-9} 0
+ {(95-we_setup_ns-0.05)*1e-9} 0 {(95-we_setup_ns+0.05)*1e-9} {vdd})
Vwa0_d wa0_d 0 PWL(0 0 {(25-wa_setup_ns-0.05)*1e-9} 0 {(25-wa_setup_ns+0.05)*1e-9} {vdd}
+ {(35-wa_setup_ns-0.05)*1e-9} {vdd} {(35-wa_setup_ns+0.05)*1e-9} 0
+ {(45+wa_hold_ns-0.05)*1e-9} 0 {(45+wa_hold_ns+0.05)*1e-9} {vdd}
+ {(55+wa_hold_ns-0.05)*1e-9} {vdd} {(55+wa_hold_ns+0.05)*1e-9} 0)
Vd12_d d12_d 0 PWL(0 0 {(15-d_setup_ns-0.05)*1e-9} 0 {(15-d_setup_ns+0.05)*1e-9} {vdd}
+ 29.95n {vdd} 30.05n 0 39.95n 0 40.05n {vdd} 49.95n {vdd} 50.05n 0 69.95n 0 70.05n {vdd})
Vd13_d d13_d 0 PWL(0 {vdd} {(15-d_setup_ns-0.05)*1e-9} {vdd} {(15-d_setup_ns+0.05)*1e-9} 0
+ 29.95n 0 30.05n {vdd} 39.95n {vdd} 40.05n 0 49.95n 0 50.05n {vdd} 69.95n {vdd} 70.05n 0)
Vd14_d d14_d 0 PWL(0 0 9.95n 0 10.05n {vdd} {(15+d_hold_ns-0.05)*1e-9} {vdd} {(15+d_hold_ns+0.05)*1e-9} 0
+ 39.95n 0 40.05n {vdd} 59.95n {vdd} 60.05n 0 69.95n 0 70.05n {vdd})
Vd15_d d15_d 0 PWL(0 {vdd} 9.95n {vdd} 10.05n 0 {(15+d_hold_ns-0.05)*1e-9} 0 {(15+d_hold_ns+0.05)*1e-9} {vdd}
+ 39.95n {vdd} 40.05n 0 59.95n 0 60.05n {vdd} 69.95n {vdd} 70.05n 0)
Xb_we we_d 0 0 vddb vddb we sky130_fd_sc_hd__buf_1
Xb_wa0 wa0_d 0 0 vddb vddb wa0 sky130_fd_sc_hd__buf_1
Xb_d12 d12_d 0 0 vddb vddb d12 sky130_fd_sc_hd__buf_1
Xb_d13 d13_d 0 0 vddb vddb d13 sky130_fd_sc_hd__buf_1
Xb_d14 d14_d 0 0 vddb vddb d14 sky130_fd_sc_hd__buf_1
Xb_d15 d15_d 0 0 vddb vddb d15 sky130_fd_sc_hd__buf_1

* address bits 1 to 3 high, from a kit tie cell
Xtie_wa 0 0 vddb vddb wa_high tie_wa_low sky130_fd_sc_hd__conb_1

* header on, ISO falling just after the first edge as it does after a wake
* ISO holds the write clock off while the registers still hold their power-up values.
Xtie_seg 0 0 vddb vddb tie_seg_high seg_n sky130_fd_sc_hd__conb_1
Viso_d iso_d 0 PWL(0 {vdd} 5.25n {vdd} 5.35n 0)
Xb_iso iso_d 0 0 vddb vddb iso_in sky130_fd_sc_hd__buf_1
Xhdr seg_n seg_n iso_in iso ison seg1_on seg1_off vpwr vddp 0 header
Ciso iso 0 100f
Cseg1_on seg1_on 0 20f
Cseg1_off seg1_off 0 20f

* write path
Xcore clk wa0 wa_high wa_high wa_high we d12 d13 d14 d15 iso ison seg1_on seg1_off vpwr vddp 0 write_core

.option klu

* supplies up, header on and isolation on
* Under uic the segment gate drivers and the isolation buffers would start at 0 V, so they
* start at the levels that their inputs give them.
.ic v(vpwr)={vdd} v(vddp)={vdd}
.ic v(xhdr.g1b)={vdd} v(xhdr.g1)=0 v(xhdr.g2b)={vdd} v(xhdr.g2)=0
.ic v(iso_in)={vdd} v(xhdr.isob)=0 v(iso)={vdd} v(ison)=0
.ic v(seg1_on)={vdd} v(seg1_off)=0

* array contents
* Bits 12 to 15 of row 14 hold 1, 0, 1, 0 and those of row 15 hold 0, 1, 1, 0. The cells
* of rows 0 to 13 on bits 14 and 15 hold ones.
.ic v(xcore.xarr.xt7_3.xc0_0_q)={vdd} v(xcore.xarr.xt7_3.xc0_0_qb)=0
.ic v(xcore.xarr.xt7_3.xc0_1_q)=0 v(xcore.xarr.xt7_3.xc0_1_qb)={vdd}
.ic v(xcore.xarr.xt7_3.xc0_2_q)={vdd} v(xcore.xarr.xt7_3.xc0_2_qb)=0
.ic v(xcore.xarr.xt7_3.xc0_3_q)=0 v(xcore.xarr.xt7_3.xc0_3_qb)={vdd}
.ic v(xcore.xarr.xt7_3.xc1_0_q)=0 v(xcore.xarr.xt7_3.xc1_0_qb)={vdd}
.ic v(xcore.xarr.xt7_3.xc1_1_q)={vdd} v(xcore.xarr.xt7_3.xc1_1_qb)=0
.ic v(xcore.xarr.xt7_3.xc1_2_q)={vdd} v(xcore.xarr.xt7_3.xc1_2_qb)=0
.ic v(xcore.xarr.xt7_3.xc1_3_q)=0 v(xcore.xarr.xt7_3.xc1_3_qb)={vdd}
.ic v(xcore.xarr.xc0_14.q)={vdd} v(xcore.xarr.xc0_14.qb)=0
.ic v(xcore.xarr.xc0_15.q)={vdd} v(xcore.xarr.xc0_15.qb)=0
.ic v(xcore.xarr.xc1_14.q)={vdd} v(xcore.xarr.xc1_14.qb)=0
.ic v(xcore.xarr.xc1_15.q)={vdd} v(xcore.xarr.xc1_15.qb)=0
.ic v(xcore.xarr.xc2_14.q)={vdd} v(xcore.xarr.xc2_14.qb)=0
.ic v(xcore.xarr.xc2_15.q)={vdd} v(xcore.xarr.xc2_15.qb)=0
.ic v(xcore.xarr.xc3_14.q)={vdd} v(xcore.xarr.xc3_14.qb)=0
.ic v(xcore.xarr.xc3_15.q)={vdd} v(xcore.xarr.xc3_15.qb)=0
.ic v(xcore.xarr.xc4_14.q)={vdd} v(xcore.xarr.xc4_14.qb)=0
.ic v(xcore.xarr.xc4_15.q)={vdd} v(xcore.xarr.xc4_15.qb)=0
.ic v(xcore.xarr.xc5_14.q)={vdd} v(xcore.xarr.xc5_14.qb)=0
.ic v(xcore.xarr.xc5_15.q)={vdd} v(xcore.xarr.xc5_15.qb)=0
.ic v(xcore.xarr.xc6_14.q)={vdd} v(xcore.xarr.xc6_14.qb)=0
.ic v(xcore.xarr.xc6_15.q)={vdd} v(xcore.xarr.xc6_15.qb)=0
.ic v(xcore.xarr.xc7_14.q)={vdd} v(xcore.xarr.xc7_14.qb)=0
.ic v(xcore.xarr.xc7_15.q)={vdd} v(xcore.xarr.xc7_15.qb)=0
.ic v(xcore.xarr.xc8_14.q)={vdd} v(xcore.xarr.xc8_14.qb)=0
.ic v(xcore.xarr.xc8_15.q)={vdd} v(xcore.xarr.xc8_15.qb)=0
.ic v(xcore.xarr.xc9_14.q)={vdd} v(xcore.xarr.xc9_14.qb)=0
.ic v(xcore.xarr.xc9_15.q)={vdd} v(xcore.xarr.xc9_15.qb)=0
.ic v(xcore.xarr.xc10_14.q)={vdd} v(xcore.xarr.xc10_14.qb)=0
.ic v(xcore.xarr.xc10_15.q)={vdd} v(xcore.xarr.xc10_15.qb)=0
.ic v(xcore.xarr.xc11_14.q)={vdd} v(xcore.xarr.xc11_14.qb)=0
.ic v(xcore.xarr.xc11_15.q)={vdd} v(xcore.xarr.xc11_15.qb)=0
.ic v(xcore.xarr.xc12_14.q)={vdd} v(xcore.xarr.xc12_14.qb)=0
.ic v(xcore.xarr.xc12_15.q)={vdd} v(xcore.xarr.xc12_15.qb)=0
.ic v(xcore.xarr.xc13_14.q)={vdd} v(xcore.xarr.xc13_14.qb)=0
.ic v(xcore.xarr.xc13_15.q)={vdd} v(xcore.xarr.xc13_15.qb)=0

.tran 0.02n 107.5n 0 0.5n uic

.control
save v(clk) v(we) v(wa0) v(d12) v(d13) v(d14) v(d15) v(xcore.wwl14) v(xcore.wwl15)
+ v(xcore.xarr.xt7_3.xc0_0_q) v(xcore.xarr.xt7_3.xc0_0_qb) v(xcore.xarr.xt7_3.xc0_1_q) v(xcore.xarr.xt7_3.xc0_1_qb)
+ v(xcore.xarr.xt7_3.xc0_2_q) v(xcore.xarr.xt7_3.xc0_2_qb) v(xcore.xarr.xt7_3.xc0_3_q) v(xcore.xarr.xt7_3.xc0_3_qb)
+ v(xcore.xarr.xt7_3.xc1_0_q) v(xcore.xarr.xt7_3.xc1_0_qb) v(xcore.xarr.xt7_3.xc1_1_q) v(xcore.xarr.xt7_3.xc1_1_qb)
+ v(xcore.xarr.xt7_3.xc1_2_q) v(xcore.xarr.xt7_3.xc1_2_qb) v(xcore.xarr.xt7_3.xc1_3_q) v(xcore.xarr.xt7_3.xc1_3_qb)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata pin_write_wave.txt v(clk) v(we) v(wa0) v(d12) v(d13) v(d14) v(d15) v(xcore.wwl14) v(xcore.wwl15)
+ v(xcore.xarr.xt7_3.xc0_0_q) v(xcore.xarr.xt7_3.xc0_0_qb) v(xcore.xarr.xt7_3.xc0_1_q) v(xcore.xarr.xt7_3.xc0_1_qb)
+ v(xcore.xarr.xt7_3.xc0_2_q) v(xcore.xarr.xt7_3.xc0_2_qb) v(xcore.xarr.xt7_3.xc0_3_q) v(xcore.xarr.xt7_3.xc0_3_qb)
+ v(xcore.xarr.xt7_3.xc1_0_q) v(xcore.xarr.xt7_3.xc1_0_qb) v(xcore.xarr.xt7_3.xc1_1_q) v(xcore.xarr.xt7_3.xc1_1_qb)
+ v(xcore.xarr.xt7_3.xc1_2_q) v(xcore.xarr.xt7_3.xc1_2_qb) v(xcore.xarr.xt7_3.xc1_3_q) v(xcore.xarr.xt7_3.xc1_3_qb)
.endc
.end
