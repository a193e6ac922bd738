sleep model: read column keeper and sense trip
* Two read columns see the same slow bitline ramp with the precharge off. The first gives the
* sense inverter's trip. The second has its sense output held at 0 V, so its keeper stays
* fully on and the ramp source sinks the keeper's current.

Vddp vddp 0 {vdd}
Vprecharge precharge_n 0 {vdd}
Voclk oclk 0 {vdd}
Voclkb oclkb 0 0
Viso iso 0 0

* 0 V to VDD in 80 ns, 20 to 25 mV/ns
Vramp rbl 0 PWL(0 0 2n 0 82n {vdd})
Vkeep rbl_keep 0 PWL(0 0 2n 0 82n {vdd})

XC1 rbl precharge_n oclk oclkb iso q1 vddp 0 column
XC2 rbl_keep precharge_n oclk oclkb iso q2 vddp 0 column
Vso xc2.so 0 0

* output load
Cq1 q1 0 20f
Cq2 q2 0 20f

.option method=gear gmin=1e-15

.control
set num_threads=1
save v(rbl) v(xc1.so) i(vkeep)
set wr_singlescale
set wr_vecnames
tran 10p 82n 0 0.2n
wrdata sleep_keeper.txt v(rbl) v(xc1.so) i(vkeep)
.endc
.end
