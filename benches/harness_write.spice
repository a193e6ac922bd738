* write bench harness
.include netlist/write_core.spice

* supplies
* The macro's VDD comes through 0.5 ohm of grid and package. The bench's own cells have a supply of their own.
Vmacro vdd_src 0 {vdd}
Rmacro vdd_src vpwr 0.5
Vbench vddb 0 {vdd}

* clock through a kit clock buffer
Rclk clk_src clk_in 100
Xclkbuf clk_in 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_8
* clock pins of the 25 input flops that this bench leaves out, 1.8 fF each
Cclkpins clk 0 45f

* inputs launched from kit flops on the same clock
Xf_we clk we_d 0 0 vddb vddb we sky130_fd_sc_hd__dfxtp_1
Xf_wa0 clk wa0_d 0 0 vddb vddb wa0 sky130_fd_sc_hd__dfxtp_1
Xf_d14 clk d14_d 0 0 vddb vddb d14 sky130_fd_sc_hd__dfxtp_1
Xf_d15 clk d15_d 0 0 vddb vddb d15 sky130_fd_sc_hd__dfxtp_1

* address and data bits that stay high, from kit tie cells
Xtie_wa 0 0 vddb vddb wa_high tie_wa_low sky130_fd_sc_hd__conb_1
Xtie_d 0 0 vddb vddb d_high tie_d_low sky130_fd_sc_hd__conb_1

* header on and ISO from a kit flop
* Both segment enables are tied low. ISO falls just after the first rising edge that sees
* SLEEP low, the timing the sequencer gives it at the ready edge.
Xtie_seg 0 0 vddb vddb tie_seg_high seg_n sky130_fd_sc_hd__conb_1
Xf_iso clk iso_d 0 0 vddb vddb iso_in sky130_fd_sc_hd__dfxtp_1

* macro, with the write path only
Xdut clk wa0 wa_high wa_high wa_high we d_high d_high d14 d15 seg_n seg_n iso_in vpwr 0 write_regfile

.option klu

* power-up state
* The transients start with uic from these values and 0 V elsewhere. The header is on from the start.
.ic v(vpwr)={vdd} v(xdut.vddp)={vdd}

* header on and isolation on, as the wake leaves them before the ready edge
* Under uic the segment gate drivers and the ISO buffers would start at 0 V and ISO would rise
* only at the first clock edge, so they start at the values that their inputs give them.
.ic v(xdut.xhdr.g1b)={vdd} v(xdut.xhdr.g1)=0 v(xdut.xhdr.g2b)={vdd} v(xdut.xhdr.g2)=0
.ic v(iso_in)={vdd} v(xdut.xhdr.isob)=0 v(xdut.iso)={vdd} v(xdut.ison)=0
.ic v(xdut.seg1_on)={vdd} v(xdut.seg1_off)=0
