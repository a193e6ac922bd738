sleep model: sequencer asleep with the clock stopped low
* The sequencer's netlist of kit cells on VDD, reset and then left asleep with SLEEP high. The
* reset pulse follows the supply, which the control loop moves with alter. Each run starts from
* 0 V under uic, because an operating point at ss and 100 C left a latch between its states and
* drew 5 uA.

Vseq vseq 0 {vdd}
Vreset reset_level 0 PWL(0 0 100n 0 100.1n 1)
Breset rst_n 0 V=v(vseq)*v(reset_level)

Xseq 0 rst_n vseq seg1_n seg2_n iso ready vseq 0 sequencer

* gate driver and ISO buffer inputs in the header, READY wire
Cseg1 seg1_n 0 5f
Cseg2 seg2_n 0 5f
Ciso iso 0 5f
Cready ready 0 20f

.option method=gear gmin=1e-15

.control
set num_threads=1
save i(vseq) v(seg1_n) v(seg2_n) v(iso) v(ready)
set wr_singlescale
set wr_vecnames
foreach temperature -40 27 60 100
  foreach supply 1.62 1.98
    alter vseq dc=$supply
    option temp=$temperature
    tran 10n 200u 0 10u uic
    wrdata sleep_sequencer_{$temperature}_{$supply}.txt i(vseq) v(seg1_n) v(seg2_n) v(iso) v(ready)
  end
end
.endc
.end
