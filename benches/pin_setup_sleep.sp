pin set-up and hold of SLEEP, from a kit buffer against the CLK pin, on the routed sequencer
.include build/sequencer/sequencer.spice

* Rising edges of the clock source are at 5, 15, ... 115 ns and falling edges half a period
* later. The parameters place the SLEEP source's 50% point against a source clock edge (set-up
* before it, hold after it), and regfile/pin_timing.py measures the offsets again at the pins.
*   7 ns    SLEEP falls, so READY rises at the 15 ns edge and checks the bench
*   25 ns   SLEEP rises rise_hold_ns after the edge, which must not see it
*   50 ns   SLEEP falls fall_setup_ns before CLK falls, so READY rises at the 55 ns edge
*   75 ns   SLEEP rises rise_setup_ns before the edge, which must see it
*   87 ns   SLEEP falls, so READY rises at the 95 ns edge
*   100 ns  SLEEP rises
*   105 ns  SLEEP falls fall_hold_ns after the edge, which must still see it high

* supplies
* The macro's VDD comes through 0.5 ohm of grid and package. The bench's own cells have a supply of their own.
Vmacro vdd_src 0 {vdd}
Rmacro vdd_src vpwr 0.5
Vbench vddb 0 {vdd}

* clock through a kit clock buffer
Vclksrc clk_src 0 PULSE(0 {vdd} 4.95n 0.1n 0.1n 4.9n 10n)
Rclk clk_src clk_in 100
Xclkbuf clk_in 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_8
* clock pins of the 30 flops that launch the inputs in a pipeline, 1.8 fF each
Cclkpins clk 0 54f

* SLEEP from a kit buffer, with 0.1 ns source edges
Vsleep_d sleep_d 0 PWL(0 {vdd} 6.95n {vdd} 7.05n 0
+ {(25+rise_hold_ns-0.05)*1e-9} 0 {(25+rise_hold_ns+0.05)*1e-9} {vdd}
+ {(50-fall_setup_ns-0.05)*1e-9} {vdd} {(50-fall_setup_ns+0.05)*1e-9} 0
+ {(75-rise_setup_ns-0.05)*1e-9} 0 {(75-rise_setup_ns+0.05)*1e-9} {vdd}
+ 86.95n {vdd} 87.05n 0 99.95n 0 100.05n {vdd}
+ {(105+fall_hold_ns-0.05)*1e-9} {vdd} {(105+fall_hold_ns+0.05)*1e-9} 0)
Xb_sleep sleep_d 0 0 vddb vddb sleep sky130_fd_sc_hd__buf_1

* reset through a kit buffer, released before the first edge
Vrst rst_src 0 PWL(0 0 3n 0 3.1n {vdd})
Xrst rst_src 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_1

* sequencer, header and clock tree as wired in the macro
* The clock tree is the rest of the macro's load on the CLK pin.
Xseq clk rst_n sleep seg1_n seg2_n iso_seq ready vpwr 0 sequencer
Xhdr seg1_n seg2_n iso_seq iso ison seg1_on seg1_off vpwr vddp 0 header
Xclock clk seg1_on ison ckl cklb rclk wclk oclk oclkb pch_n vddp 0 clock

* isolation wire and READY load
Ciso iso 0 100f
Cready ready 0 20f
Cseg1_on seg1_on 0 20f
Cseg1_off seg1_off 0 20f

.option klu

* supplies up, sequencer in reset
* Under uic the header's gates would start at 0 V and turn both segments on, so they and the
* sequencer's outputs start at their reset levels. VDDP starts charged, as after a wake.
.ic v(vpwr)={vdd} v(vddp)={vdd} v(sleep)={vdd} v(rst_n)=0
.ic v(seg1_n)={vdd} v(seg2_n)={vdd} v(iso_seq)={vdd} v(ready)=0
.ic v(xhdr.g1b)=0 v(xhdr.g1)={vdd} v(xhdr.g2b)=0 v(xhdr.g2)={vdd}
.ic v(xhdr.isob)=0 v(iso)={vdd} v(ison)=0
.ic v(seg1_on)=0 v(seg1_off)={vdd}

.tran 0.02n 117.5n 0 0.2n uic

.control
save v(clk) v(sleep) v(ready)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata pin_sleep_wave.txt v(clk) v(sleep) v(ready)
.endc
.end
