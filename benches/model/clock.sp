model block: clock tree from the CLK pin through the wake, an idle cycle and an address change
.include build/sequencer/sequencer.spice

* supplies as in the read bench
Vmacro vdd_src 0 {vdd}
Rmacro vdd_src vpwr 0.5
Vbench vddb 0 {vdd}

* clock through a kit clock buffer, edges at 10 ns and every 10 ns after
Vclksrc clk_src 0 PWL(0.000n 0 9.950n 0 10.050n {vdd} 14.950n {vdd} 15.050n 0 19.950n 0 20.050n {vdd}
+ 24.950n {vdd} 25.050n 0 29.950n 0 30.050n {vdd} 34.950n {vdd} 35.050n 0 39.950n 0 40.050n {vdd}
+ 44.950n {vdd} 45.050n 0 49.950n 0 50.050n {vdd} 54.950n {vdd} 55.050n 0 59.950n 0 60.050n {vdd})
Rclk clk_src clk_in 100
Xclkbuf clk_in 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_8
* clock pins of the 29 input flops left out, 1.8 fF each
Cclkpins clk 0 52f

* SLEEP from a kit flop, released after the 20 ns edge, so 30 ns is the ready edge
Vsleep_d sleep_d 0 PWL(0 {vdd} 14.9n {vdd} 15n 0)
Xf_sleep clk sleep_d 0 0 vddb vddb sleep sky130_fd_sc_hd__dfxtp_1

* reset through a kit buffer, released after the first falling edge
Vrst rst_src 0 PWL(0 0 7n 0 7.1n {vdd})
Xrst rst_src 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_1

* read addresses
* Both ports read word 0, then word 5 from the 50 ns edge, so every predecode pair of both
* ports changes. Neither word is on rows 14 and 15, so no wordline rises. A kit buffer
* launches the change about as late as a kit flop would.
Vaddr_d addr_d 0 PWL(0 0 50.3n 0 50.4n {vdd})
Xbuf_a addr_d 0 0 vddb vddb addr sky130_fd_sc_hd__buf_1
Xtie 0 0 vddb vddb tie_high tie_low sky130_fd_sc_hd__conb_1

* sequencer and header
XSEQ clk rst_n sleep seg1_n seg2_n iso_seq ready vpwr 0 sequencer
XHDR seg1_n seg2_n iso_seq iso ison seg1_on seg1_off vpwr vddp 0 header
* READY's 20 fF, and ISO's load as the header gives it less the two rows' holders here
Cready ready 0 20f
CISO iso 0 228f
* segment 1's wire, and the 42 read-side holders of rows 0 to 13 at 0.42 um
CSEG1_ON seg1_on 0 20f
CSEG1_OFF seg1_off 0 48f

* clock tree
XCLK clk seg1_on ison ckl cklb rclk wclk oclk oclkb pch_n vddp 0 clock

* clock pins left out, at 1.6 fF per um of gate width
* CKL and CKLB: 21 write registers; RCLK: 28 row gates; WCLK: 14 row gates
CCKL ckl 0 56f
CCKLB cklb 0 56f
CRCLK rclk 0 94f
CWCLK wclk 0 47f
* 32 read columns: precharge gates 1 um, latch clocks 0.84 um on each phase
CPCH pch_n 0 51f
COCLK oclk 0 43f
COCLKB oclkb 0 43f

* read address latches
XLRA0 addr la0 la0b ckl cklb vddp 0 rlatch
XLRA1 tie_low la1 la1b ckl cklb vddp 0 rlatch
XLRA2 addr la2 la2b ckl cklb vddp 0 rlatch
XLRA3 tie_low la3 la3b ckl cklb vddp 0 rlatch
XLRB0 addr lb0 lb0b ckl cklb vddp 0 rlatch
XLRB1 tie_low lb1 lb1b ckl cklb vddp 0 rlatch
XLRB2 addr lb2 lb2b ckl cklb vddp 0 rlatch
XLRB3 tie_low lb3 lb3b ckl cklb vddp 0 rlatch
CLA0 la0 0 5f
CLA0B la0b 0 5f
CLA1 la1 0 5f
CLA1B la1b 0 5f
CLA2 la2 0 5f
CLA2B la2b 0 5f
CLA3 la3 0 5f
CLA3B la3b 0 5f
CLB0 lb0 0 5f
CLB0B lb0b 0 5f
CLB1 lb1 0 5f
CLB1B lb1b 0 5f
CLB2 lb2 0 5f
CLB2B lb2b 0 5f
CLB3 lb3 0 5f
CLB3B lb3b 0 5f

* read predecode
XPAL la0 la0b la1 la1b vddp pal0 pal1 pal2 pal3 vddp 0 dec_pre
XPAH la2 la2b la3 la3b vddp pah0 pah1 pah2 pah3 vddp 0 dec_pre
XPBL lb0 lb0b lb1 lb1b vddp pbl0 pbl1 pbl2 pbl3 vddp 0 dec_pre
XPBH lb2 lb2b lb3 lb3b vddp pbh0 pbh1 pbh2 pbh3 vddp 0 dec_pre

* predecode wire, 10 fF, and the row gates left out at 3.4 fF each
CPAL0 pal0 0 23.6f
CPAL1 pal1 0 23.6f
CPAL2 pal2 0 20.2f
CPAL3 pal3 0 20.2f
CPAH0 pah0 0 23.6f
CPAH1 pah1 0 23.6f
CPAH2 pah2 0 23.6f
CPAH3 pah3 0 16.8f
CPBL0 pbl0 0 23.6f
CPBL1 pbl1 0 23.6f
CPBL2 pbl2 0 20.2f
CPBL3 pbl3 0 20.2f
CPBH0 pbh0 0 23.6f
CPBH1 pbh1 0 23.6f
CPBH2 pbh2 0 23.6f
CPBH3 pbh3 0 16.8f

* rows 14 and 15, never selected here
XR14 pal2 pah3 pbl2 pbh3 0 0 rclk wclk iso seg1_off rwla14 rwlb14 fen14 wwl14 vddp 0 dec_row
XR15 pal3 pah3 pbl3 pbh3 0 0 rclk wclk iso seg1_off rwla15 rwlb15 fen15 wwl15 vddp 0 dec_row

.option klu bypass=1

* power-up state of the read bench
* VDDP starts at 0 V. The sequencer, the segment gate drivers and the ISO buffers start at
* their reset values, because under uic a gate node left at 0 V turns both segments on.
.ic v(vpwr)={vdd} v(vddp)=0
.ic v(seg1_n)={vdd} v(seg2_n)={vdd} v(iso_seq)={vdd} v(ready)=0
.ic v(xhdr.g1b)=0 v(xhdr.g1)={vdd} v(xhdr.g2b)=0 v(xhdr.g2)={vdd}
.ic v(xhdr.isob)=0 v(iso)={vdd} v(ison)=0
.ic v(seg1_on)=0 v(seg1_off)={vdd}

.tran 0.02n 60.5n 0 0.5n uic

.control
save v(clk) v(ready) v(rclk) i(vmacro)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata clock_wave.txt v(clk) v(ready) v(rclk) i(vmacro)
.endc
.end
