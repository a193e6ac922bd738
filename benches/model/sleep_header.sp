sleep model: power header asleep
* Both segments are off and ISO is high, as the sequencer leaves them in sleep. VDDP is held at
* 0 V, where it settles at ff_hot and fs_hot and where the segments see their full drain bias.

Vpwr vpwr 0 {vdd}
Vasleep asleep 0 {vdd}
Vvddp vddp 0 0

XH asleep asleep asleep iso ison seg1_on seg1_off vpwr vddp 0 header

* isolation wire across the periphery
Ciso iso 0 100f
* segment 1's state, to the clock block and along the decoder
Cseg1_on seg1_on 0 20f
Cseg1_off seg1_off 0 20f

.option method=gear gmin=1e-15

.control
set num_threads=1
save i(vpwr)
set wr_singlescale
set wr_vecnames
foreach temperature -40 27 60 100
  foreach supply 1.62 1.98
    alter vpwr dc=$supply
    alter vasleep dc=$supply
    option temp=$temperature
    tran 10n 200u 0 10u
    wrdata sleep_header_{$temperature}_{$supply}.txt i(vpwr)
  end
end
.endc
.end
