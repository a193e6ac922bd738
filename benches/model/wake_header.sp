sleep model: wake from VDDP at 0 V
* The sequencer, the header and VDDP's load. SLEEP is launched from a kit flop at the rising
* edge at 2 ns, the falling edge at 7.5 ns turns segment 1 on, and the rising edge at 12 ns
* raises READY. The low phase is 4.5 ns, the shortest at a 45% duty cycle. The inputs follow
* the supply, which the control loop moves with alter.

Vpwr vpwr 0 {vdd}
Vseq vseq 0 {vdd}
Vbench vbench 0 {vdd}

* inputs with 0.1 ns edges
* The clock edge at 0.5 ns loads SLEEP high into the flop while the sequencer is still in reset.
Vclock clock_level 0 PWL(0 0 0.45n 0 0.55n 1 0.95n 1 1.05n 0 1.95n 0 2.05n 1 7.45n 1 7.55n 0
+ 11.95n 0 12.05n 1)
Vsleep sleep_level 0 PWL(0 1 1.2n 1 1.3n 0)
Vreset reset_level 0 PWL(0 0 1.2n 0 1.3n 1)
Bclock clk 0 V=v(vbench)*v(clock_level)
Bsleep sleep_d 0 V=v(vbench)*v(sleep_level)
Breset rst_n 0 V=v(vbench)*v(reset_level)

Xflop clk sleep_d 0 0 vbench vbench sleep sky130_fd_sc_hd__dfxtp_1
Xseq clk rst_n sleep seg1_n seg2_n iso_seq ready vseq 0 sequencer
Xhdr seg1_n seg2_n iso_seq iso ison seg1_on seg1_off vpwr vddp_header 0 header
Vprobe vddp_header vddp 0

* periphery on VDDP
* 12 pF is the periphery's capacitance that segment 1 was sized for.
Cperiphery vddp 0 12p

* isolation wire and READY load
Ciso iso 0 100f
Cready ready 0 20f
* segment 1's state, to the clock block and along the decoder
Cseg1_on seg1_on 0 20f
Cseg1_off seg1_off 0 20f

* VDDP starts discharged
.ic v(vddp)=0

.option method=gear gmin=1e-15

.control
set num_threads=1
save v(clk) v(sleep) v(seg1_n) v(vddp) v(ready) i(vpwr) i(vseq)
set wr_singlescale
set wr_vecnames
foreach temperature -40 100
  foreach supply 1.62 1.98
    alter vpwr dc=$supply
    alter vseq dc=$supply
    alter vbench dc=$supply
    option temp=$temperature
    tran 10p 15n 0 200p
    wrdata wake_header_{$temperature}_{$supply}.txt v(clk) v(sleep) v(seg1_n) v(vddp) v(ready) i(vpwr) i(vseq)
  end
end
.endc
.end
