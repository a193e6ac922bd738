* bench harness around the macro
.include netlist/macro.spice
.include build/sequencer/sequencer.spice

* supplies
* The macro's VDD comes through 0.5 ohm of grid and package. The bench's own cells have a supply of their own.
Vmacro vdd_src 0 {vdd}
Rmacro vdd_src vpwr 0.5
Vbench vddb 0 {vdd}

* clock through a kit clock buffer
Rclk clk_src clk_in 100
Xclkbuf clk_in 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_8
* clock pins of the 29 other input flops that a pipeline would launch the inputs from, 1.8 fF each
Cclkpins clk 0 52f

* inputs from kit buffers, changing just after each rising edge
* Flops would add 600 devices that switch at every edge, and the hold race they check is
* simulated by the read and write benches.
Xb_ra0 ra0_d 0 0 vddb vddb ra0 sky130_fd_sc_hd__buf_1
Xb_ra1 ra1_d 0 0 vddb vddb ra1 sky130_fd_sc_hd__buf_1
Xb_ra2 ra2_d 0 0 vddb vddb ra2 sky130_fd_sc_hd__buf_1
Xb_ra3 ra3_d 0 0 vddb vddb ra3 sky130_fd_sc_hd__buf_1
Xb_rb0 rb0_d 0 0 vddb vddb rb0 sky130_fd_sc_hd__buf_1
Xb_rb1 rb1_d 0 0 vddb vddb rb1 sky130_fd_sc_hd__buf_1
Xb_rb2 rb2_d 0 0 vddb vddb rb2 sky130_fd_sc_hd__buf_1
Xb_rb3 rb3_d 0 0 vddb vddb rb3 sky130_fd_sc_hd__buf_1
Xb_wa0 wa0_d 0 0 vddb vddb wa0 sky130_fd_sc_hd__buf_1
Xb_wa1 wa1_d 0 0 vddb vddb wa1 sky130_fd_sc_hd__buf_1
Xb_wa2 wa2_d 0 0 vddb vddb wa2 sky130_fd_sc_hd__buf_1
Xb_wa3 wa3_d 0 0 vddb vddb wa3 sky130_fd_sc_hd__buf_1
Xb_we we_d 0 0 vddb vddb we sky130_fd_sc_hd__buf_1
Xb_d0 d0_d 0 0 vddb vddb d0 sky130_fd_sc_hd__buf_1
Xb_d1 d1_d 0 0 vddb vddb d1 sky130_fd_sc_hd__buf_1
Xb_d2 d2_d 0 0 vddb vddb d2 sky130_fd_sc_hd__buf_1
Xb_d3 d3_d 0 0 vddb vddb d3 sky130_fd_sc_hd__buf_1
Xb_d4 d4_d 0 0 vddb vddb d4 sky130_fd_sc_hd__buf_1
Xb_d5 d5_d 0 0 vddb vddb d5 sky130_fd_sc_hd__buf_1
Xb_d6 d6_d 0 0 vddb vddb d6 sky130_fd_sc_hd__buf_1
Xb_d7 d7_d 0 0 vddb vddb d7 sky130_fd_sc_hd__buf_1
Xb_d8 d8_d 0 0 vddb vddb d8 sky130_fd_sc_hd__buf_1
Xb_d9 d9_d 0 0 vddb vddb d9 sky130_fd_sc_hd__buf_1
Xb_d10 d10_d 0 0 vddb vddb d10 sky130_fd_sc_hd__buf_1
Xb_d11 d11_d 0 0 vddb vddb d11 sky130_fd_sc_hd__buf_1
Xb_d12 d12_d 0 0 vddb vddb d12 sky130_fd_sc_hd__buf_1
Xb_d13 d13_d 0 0 vddb vddb d13 sky130_fd_sc_hd__buf_1
Xb_d14 d14_d 0 0 vddb vddb d14 sky130_fd_sc_hd__buf_1
Xb_d15 d15_d 0 0 vddb vddb d15 sky130_fd_sc_hd__buf_1

* SLEEP through a copy of the clock's path, just inside its hold before the edge that must not see it
* Its edges then reach the pin as long after their source as CLK's do, at every corner. The
* 70 fF stands for the CLK pin's load of flop pins, clock tree and sequencer.
Rsleep sleep_d sleep_in 100
Xb_sleep sleep_in 0 0 vddb vddb sleep sky130_fd_sc_hd__clkbuf_8
Csleep sleep 0 70f

* asynchronous reset through a kit buffer, released before the first rising edge
Vrst rst_src 0 PWL(0 0 7n 0 7.1n {vdd})
Xrst rst_src 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_1

* macro
Xdut clk ra0 ra1 ra2 ra3 rb0 rb1 rb2 rb3 wa0 wa1 wa2 wa3 we d0 d1 d2
+ d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 qa0 qa1 qa2
+ qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qa11 qa12 qa13 qa14 qa15 qb0 qb1 qb2
+ qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 sleep rst_n ready vpwr 0
+ regfile
Vprobe vddp xdut.vddp 0

* 20 fF on every output
Cqa0 qa0 0 20f
Cqa1 qa1 0 20f
Cqa2 qa2 0 20f
Cqa3 qa3 0 20f
Cqa4 qa4 0 20f
Cqa5 qa5 0 20f
Cqa6 qa6 0 20f
Cqa7 qa7 0 20f
Cqa8 qa8 0 20f
Cqa9 qa9 0 20f
Cqa10 qa10 0 20f
Cqa11 qa11 0 20f
Cqa12 qa12 0 20f
Cqa13 qa13 0 20f
Cqa14 qa14 0 20f
Cqa15 qa15 0 20f
Cqb0 qb0 0 20f
Cqb1 qb1 0 20f
Cqb2 qb2 0 20f
Cqb3 qb3 0 20f
Cqb4 qb4 0 20f
Cqb5 qb5 0 20f
Cqb6 qb6 0 20f
Cqb7 qb7 0 20f
Cqb8 qb8 0 20f
Cqb9 qb9 0 20f
Cqb10 qb10 0 20f
Cqb11 qb11 0 20f
Cqb12 qb12 0 20f
Cqb13 qb13 0 20f
Cqb14 qb14 0 20f
Cqb15 qb15 0 20f

* 20 fF on READY, as on the data outputs
Cready ready 0 20f

* KLU solves the 5,000-device matrix about 15 times faster than the default solver
.option klu

* power-up state
* The transients start with uic from these values and 0 V elsewhere, a true power-up. The
* operating point is skipped because gmin stepping through the preset array took most of the run.
* VDDP starts at 0 V. Registers and latches are tipped toward their worst states, WE set and
* every output latch holding a 1, so the wake shows that ISO keeps them from acting.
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

.ic v(xdut.xcore.xreg.xfwe.s)=0.3 v(xdut.xcore.xreg.xfwe.sb)=0
.ic v(xdut.xcore.xreg.xfwe.m)=0 v(xdut.xcore.xreg.xfwe.m2)=0.3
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
.ic v(xdut.xcore.xca12.x)=0.3 v(xdut.xcore.xca12.xb)=0
.ic v(xdut.xcore.xca13.x)=0.3 v(xdut.xcore.xca13.xb)=0
.ic v(xdut.xcore.xca14.x)=0.3 v(xdut.xcore.xca14.xb)=0
.ic v(xdut.xcore.xca15.x)=0.3 v(xdut.xcore.xca15.xb)=0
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
.ic v(xdut.xcore.xcb12.x)=0.3 v(xdut.xcore.xcb12.xb)=0
.ic v(xdut.xcore.xcb13.x)=0.3 v(xdut.xcore.xcb13.xb)=0
.ic v(xdut.xcore.xcb14.x)=0.3 v(xdut.xcore.xcb14.xb)=0
.ic v(xdut.xcore.xcb15.x)=0.3 v(xdut.xcore.xcb15.xb)=0
