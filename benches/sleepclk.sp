sleep current with CLK running, sequencer, header and clock tree
.include build/sequencer/sequencer.spice

* supplies
* VDD comes through the macro's 0.5 ohm of grid and package. The bench's own cells have a supply of their own.
Vmacro vdd_src 0 {vdd}
Rmacro vdd_src vpwr 0.5
Vbench vddb 0 {vdd}

* 100 MHz clock through a kit clock buffer
Vclksrc clk_src 0 PULSE(0 {vdd} 9.95n 0.1n 0.1n 4.9n 10n)
Rclk clk_src clk_in 100
Xclkbuf clk_in 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_8

* SLEEP held high through a kit buffer
Vsleep sleep_src 0 {vdd}
Xsleep sleep_src 0 0 vddb vddb sleep sky130_fd_sc_hd__buf_1

* reset pulse through a kit buffer, released before the first rising edge
* It sets every sequencer flop's inner nodes, which start at 0 V under uic.
Vrst rst_src 0 PWL(0 0 3n 0 3.1n {vdd})
Xrst rst_src 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_1

* sequencer, header and clock tree as wired in the macro
Xseq clk rst_n sleep seg1_n seg2_n iso_seq ready vpwr 0 sequencer
Xhdr seg1_n seg2_n iso_seq iso ison seg1_on seg1_off vpwr vddp 0 header
Xclock clk seg1_on ison ckl cklb rclk wclk oclk oclkb pch_n vddp 0 clock

* isolation wire and READY load
Ciso iso 0 100f
Cready ready 0 20f
* segment 1's state, to the clock block and along the decoder
Cseg1_on seg1_on 0 20f
Cseg1_off seg1_off 0 20f

* sleep state
* VDDP starts at 0 V, where the header's off-current is at its largest. Every gate of the
* header and the sequencer's outputs start at their sleep levels, because a header gate left at
* 0 V under uic would turn the header on.
.ic v(vpwr)={vdd} v(vddp)=0 v(sleep)={vdd} v(rst_n)=0
.ic v(seg1_n)={vdd} v(seg2_n)={vdd} v(iso_seq)={vdd} v(ready)=0
.ic v(xseq.seg1_fall)=0 v(xseq.seg1_rise)=0
.ic v(xhdr.g1b)=0 v(xhdr.g1)={vdd} v(xhdr.g2b)=0 v(xhdr.g2)={vdd}
.ic v(xhdr.isob)=0 v(iso)={vdd} v(ison)=0
.ic v(seg1_on)=0 v(seg1_off)={vdd}

* Gear integration, which the macro bench needs against trapezoidal ringing of the supply current
.option method=gear

* Four warm-up cycles and two windows of five, the rising edges at 10 to 150 ns
.tran 5p 155n 0 50p uic

.control
save v(clk) v(vddp) v(seg1_n) v(seg2_n) v(iso) v(ready) i(vmacro)
run
set wr_singlescale
set wr_vecnames
wrdata sleepclk_wave.txt v(clk) v(vddp) v(seg1_n) v(seg2_n) v(iso) v(ready) i(vmacro)
rusage all
.endc
.end
