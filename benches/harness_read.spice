* read bench harness
.include netlist/read_core.spice
.include build/sequencer/sequencer.spice

* supplies
* The macro's VDD comes through 0.5 ohm of grid and package. The bench's own cells have a supply of their own.
Vmacro vdd_src 0 {vdd}
Rmacro vdd_src vpwr 0.5
Vbench vddb 0 {vdd}

* clock through a kit clock buffer
Rclk clk_src clk_in 100
Xclkbuf clk_in 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_8
* clock pins of the 22 input flops that this bench leaves out, 1.8 fF each
Cclkpins clk 0 40f

* inputs launched from kit flops on the same clock
Xf_ra0 clk ra0_d 0 0 vddb vddb ra0 sky130_fd_sc_hd__dfxtp_1
Xf_rb0 clk rb0_d 0 0 vddb vddb rb0 sky130_fd_sc_hd__dfxtp_1
Xf_sleep clk sleep_d 0 0 vddb vddb sleep sky130_fd_sc_hd__dfxtp_1
Xf_we clk we_d 0 0 vddb vddb we sky130_fd_sc_hd__dfxtp_1
Xf_d12 clk d12_d 0 0 vddb vddb d12 sky130_fd_sc_hd__dfxtp_1
Xf_d13 clk d13_d 0 0 vddb vddb d13 sky130_fd_sc_hd__dfxtp_1
Xf_d14 clk d14_d 0 0 vddb vddb d14 sky130_fd_sc_hd__dfxtp_1
Xf_d15 clk d15_d 0 0 vddb vddb d15 sky130_fd_sc_hd__dfxtp_1

* address bits that stay high, from kit tie cells
Xtie_ra 0 0 vddb vddb ra_high tie_ra_low sky130_fd_sc_hd__conb_1
Xtie_rb 0 0 vddb vddb rb_high tie_rb_low sky130_fd_sc_hd__conb_1

* asynchronous reset through a kit buffer, released before the first rising edge
Vrst rst_src 0 PWL(0 0 7n 0 7.1n {vdd})
Xrst rst_src 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_1

* macro, with the read path only
Xdut clk ra0 ra_high ra_high ra_high rb0 rb_high rb_high rb_high we d12 d13 d14 d15
+ qa12 qa13 qa14 qa15 qb12 qb13 qb14 qb15 sleep rst_n ready vpwr 0 read_regfile
Vprobe vddp xdut.vddp 0

* 20 fF on every output
Cqa12 qa12 0 20f
Cqa13 qa13 0 20f
Cqa14 qa14 0 20f
Cqa15 qa15 0 20f
Cqb12 qb12 0 20f
Cqb13 qb13 0 20f
Cqb14 qb14 0 20f
Cqb15 qb15 0 20f

* 20 fF on READY, as on the data outputs
Cready ready 0 20f

.option klu

* power-up state
* The transients start with uic from these values and 0 V elsewhere, a true power-up.
* VDDP starts at 0 V and every output latch holds a 1, so the wake shows that ISO keeps them from acting.
* VDD starts at its supply value. Behind the source resistor it would start at 0 V under uic,
* forward-bias every preset cell's pull-up drain, and leave a 1 at about 1.6 V.
.ic v(vpwr)={vdd} v(xdut.vddp)=0

* header off and isolation on, as reset leaves them
* Under uic a gate node left at 0 V would turn both segments on at t = 0 and charge VDDP
* before the first wake, so the sequencer's outputs, the segment gate drivers and the ISO
* buffers start at their reset values.
.ic v(xdut.seg1_n)={vdd} v(xdut.seg2_n)={vdd} v(xdut.iso_seq)={vdd} v(ready)=0
.ic v(xdut.xhdr.g1b)=0 v(xdut.xhdr.g1)={vdd} v(xdut.xhdr.g2b)=0 v(xdut.xhdr.g2)={vdd}
.ic v(xdut.xhdr.isob)=0 v(xdut.iso)={vdd} v(xdut.ison)=0
.ic v(xdut.seg1_on)=0 v(xdut.seg1_off)={vdd}

.ic v(xdut.xcore.xca0.x)=0.3 v(xdut.xcore.xca0.xb)=0
.ic v(xdut.xcore.xca1.x)=0.3 v(xdut.xcore.xca1.xb)=0
.ic v(xdut.xcore.xca2.x)=0.3 v(xdut.xcore.xca2.xb)=0
.ic v(xdut.xcore.xca3.x)=0.3 v(xdut.xcore.xca3.xb)=0
.ic v(xdut.xcore.xca4.x)=0.3 v(xdut.xcore.xca4.xb)=0
.ic v(xdut.xcore.xca5.x)=0.3 v(xdut.xcore.xca5.xb)=0
.ic v(xdut.xcore.xca6.x)=0.3 v(xdut.xcore.xca6.xb)=0
.ic v(xdut.xcore.xca7.x)=0.3 v(xdut.xcore.xca7.xb)=0
.ic v(xdut.xcore.xca8.x)=0.3 v(xdut.xcore.xca8.xb)=0
.ic v(xdut.xcore.xca9.x)=0.3 v(xdut.xcore.xca9.xb)=0
.ic v(xdut.xcore.xca10.x)=0.3 v(xdut.xcore.xca10.xb)=0
.ic v(xdut.xcore.xca11.x)=0.3 v(xdut.xcore.xca11.xb)=0
.ic v(xdut.xcore.xcb0.x)=0.3 v(xdut.xcore.xcb0.xb)=0
.ic v(xdut.xcore.xcb1.x)=0.3 v(xdut.xcore.xcb1.xb)=0
.ic v(xdut.xcore.xcb2.x)=0.3 v(xdut.xcore.xcb2.xb)=0
.ic v(xdut.xcore.xcb3.x)=0.3 v(xdut.xcore.xcb3.xb)=0
.ic v(xdut.xcore.xcb4.x)=0.3 v(xdut.xcore.xcb4.xb)=0
.ic v(xdut.xcore.xcb5.x)=0.3 v(xdut.xcore.xcb5.xb)=0
.ic v(xdut.xcore.xcb6.x)=0.3 v(xdut.xcore.xcb6.xb)=0
.ic v(xdut.xcore.xcb7.x)=0.3 v(xdut.xcore.xcb7.xb)=0
.ic v(xdut.xcore.xcb8.x)=0.3 v(xdut.xcore.xcb8.xb)=0
.ic v(xdut.xcore.xcb9.x)=0.3 v(xdut.xcore.xcb9.xb)=0
.ic v(xdut.xcore.xcb10.x)=0.3 v(xdut.xcore.xcb10.xb)=0
.ic v(xdut.xcore.xcb11.x)=0.3 v(xdut.xcore.xcb11.xb)=0
.ic v(xdut.xcore.xca12.x)=0.3 v(xdut.xcore.xca12.xb)=0
.ic v(xdut.xcore.xca13.x)=0.3 v(xdut.xcore.xca13.xb)=0
.ic v(xdut.xcore.xca14.x)=0.3 v(xdut.xcore.xca14.xb)=0
.ic v(xdut.xcore.xca15.x)=0.3 v(xdut.xcore.xca15.xb)=0
.ic v(xdut.xcore.xcb12.x)=0.3 v(xdut.xcore.xcb12.xb)=0
.ic v(xdut.xcore.xcb13.x)=0.3 v(xdut.xcore.xcb13.xb)=0
.ic v(xdut.xcore.xcb14.x)=0.3 v(xdut.xcore.xcb14.xb)=0
.ic v(xdut.xcore.xcb15.x)=0.3 v(xdut.xcore.xcb15.xb)=0
