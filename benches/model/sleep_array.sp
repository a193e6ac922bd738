sleep model: one drawn tile asleep
* The tile stays on VDD. Every wordline and footer enable is held low, and the bitlines sit at
* VDDP, which the whole-macro sleep bench finds settled within a few millivolts of 0 V at ff_hot
* and fs_hot. The array is 32 such tiles.

Vpwr vpwr 0 {vdd}
Vlines lines 0 0
Vbitlines bitlines 0 0

XT lines lines lines lines lines lines lines lines vgnd0 vgnd1
+ bitlines bitlines bitlines bitlines bitlines bitlines bitlines bitlines
+ bitlines bitlines bitlines bitlines bitlines bitlines bitlines bitlines vpwr 0 tile

* checkerboard
* The supply moves under alter, and the cells settle from these levels within nanoseconds.
.ic v(xt.xc0_0_q)={vdd} v(xt.xc0_0_qb)=0 v(xt.xc0_1_q)=0 v(xt.xc0_1_qb)={vdd}
.ic v(xt.xc0_2_q)={vdd} v(xt.xc0_2_qb)=0 v(xt.xc0_3_q)=0 v(xt.xc0_3_qb)={vdd}
.ic v(xt.xc1_0_q)=0 v(xt.xc1_0_qb)={vdd} v(xt.xc1_1_q)={vdd} v(xt.xc1_1_qb)=0
.ic v(xt.xc1_2_q)=0 v(xt.xc1_2_qb)={vdd} v(xt.xc1_3_q)={vdd} v(xt.xc1_3_qb)=0

* A gmin of 1e-15 S keeps the simulator's own junction conductance out of the cold points.
* At the default 1e-12 S it added 47 pA to this tile's 22 pA at ff, 1.98 V and -40 C.
.option method=gear gmin=1e-15

.control
set num_threads=1
save i(vpwr)
set wr_singlescale
set wr_vecnames
foreach temperature -40 27 60 100
  foreach supply 1.62 1.98
    alter vpwr dc=$supply
    option temp=$temperature
    tran 10n 200u 0 10u uic
    wrdata sleep_array_{$temperature}_{$supply}.txt i(vpwr)
  end
end
.endc
.end
