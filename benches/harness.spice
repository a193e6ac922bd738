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

* inputs launched from kit flops on the same clock
Xf_ra0 clk ra0_d 0 0 vddb vddb ra0 sky130_fd_sc_hd__dfxtp_1
Xf_ra1 clk ra1_d 0 0 vddb vddb ra1 sky130_fd_sc_hd__dfxtp_1
Xf_ra2 clk ra2_d 0 0 vddb vddb ra2 sky130_fd_sc_hd__dfxtp_1
Xf_ra3 clk ra3_d 0 0 vddb vddb ra3 sky130_fd_sc_hd__dfxtp_1
Xf_rb0 clk rb0_d 0 0 vddb vddb rb0 sky130_fd_sc_hd__dfxtp_1
Xf_rb1 clk rb1_d 0 0 vddb vddb rb1 sky130_fd_sc_hd__dfxtp_1
Xf_rb2 clk rb2_d 0 0 vddb vddb rb2 sky130_fd_sc_hd__dfxtp_1
Xf_rb3 clk rb3_d 0 0 vddb vddb rb3 sky130_fd_sc_hd__dfxtp_1
Xf_wa0 clk wa0_d 0 0 vddb vddb wa0 sky130_fd_sc_hd__dfxtp_1
Xf_wa1 clk wa1_d 0 0 vddb vddb wa1 sky130_fd_sc_hd__dfxtp_1
Xf_wa2 clk wa2_d 0 0 vddb vddb wa2 sky130_fd_sc_hd__dfxtp_1
Xf_wa3 clk wa3_d 0 0 vddb vddb wa3 sky130_fd_sc_hd__dfxtp_1
Xf_we clk we_d 0 0 vddb vddb we sky130_fd_sc_hd__dfxtp_1
Xf_d0 clk d0_d 0 0 vddb vddb d0 sky130_fd_sc_hd__dfxtp_1
Xf_d1 clk d1_d 0 0 vddb vddb d1 sky130_fd_sc_hd__dfxtp_1
Xf_d2 clk d2_d 0 0 vddb vddb d2 sky130_fd_sc_hd__dfxtp_1
Xf_d3 clk d3_d 0 0 vddb vddb d3 sky130_fd_sc_hd__dfxtp_1
Xf_d4 clk d4_d 0 0 vddb vddb d4 sky130_fd_sc_hd__dfxtp_1
Xf_d5 clk d5_d 0 0 vddb vddb d5 sky130_fd_sc_hd__dfxtp_1
Xf_d6 clk d6_d 0 0 vddb vddb d6 sky130_fd_sc_hd__dfxtp_1
Xf_d7 clk d7_d 0 0 vddb vddb d7 sky130_fd_sc_hd__dfxtp_1
Xf_d8 clk d8_d 0 0 vddb vddb d8 sky130_fd_sc_hd__dfxtp_1
Xf_d9 clk d9_d 0 0 vddb vddb d9 sky130_fd_sc_hd__dfxtp_1
Xf_d10 clk d10_d 0 0 vddb vddb d10 sky130_fd_sc_hd__dfxtp_1
Xf_d11 clk d11_d 0 0 vddb vddb d11 sky130_fd_sc_hd__dfxtp_1
Xf_d12 clk d12_d 0 0 vddb vddb d12 sky130_fd_sc_hd__dfxtp_1
Xf_d13 clk d13_d 0 0 vddb vddb d13 sky130_fd_sc_hd__dfxtp_1
Xf_d14 clk d14_d 0 0 vddb vddb d14 sky130_fd_sc_hd__dfxtp_1
Xf_d15 clk d15_d 0 0 vddb vddb d15 sky130_fd_sc_hd__dfxtp_1
Xf_sleep clk sleep_d 0 0 vddb vddb sleep sky130_fd_sc_hd__dfxtp_1

* asynchronous reset through a kit buffer, released after the first falling edge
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
