write bench, far row with whole write columns, each write of the opposite data
.include netlist/array_far.spice
.include benches/harness.spice
.include benches/write_stim.spice

* probes on the write wordline and the far row's cells
Vpwwl wwl15 xdut.xcore.wwl15 0
Vpq0 q_0 xdut.xcore.xarr.xt7_0.xc1_0.q 0
Vpqb0 qb_0 xdut.xcore.xarr.xt7_0.xc1_0.qb 0
Vpq1 q_1 xdut.xcore.xarr.xt7_0.xc1_1.q 0
Vpqb1 qb_1 xdut.xcore.xarr.xt7_0.xc1_1.qb 0
Vpq2 q_2 xdut.xcore.xarr.xt7_0.xc1_2.q 0
Vpqb2 qb_2 xdut.xcore.xarr.xt7_0.xc1_2.qb 0
Vpq3 q_3 xdut.xcore.xarr.xt7_0.xc1_3.q 0
Vpqb3 qb_3 xdut.xcore.xarr.xt7_0.xc1_3.qb 0
Vpq4 q_4 xdut.xcore.xarr.xt7_1.xc1_0.q 0
Vpqb4 qb_4 xdut.xcore.xarr.xt7_1.xc1_0.qb 0
Vpq5 q_5 xdut.xcore.xarr.xt7_1.xc1_1.q 0
Vpqb5 qb_5 xdut.xcore.xarr.xt7_1.xc1_1.qb 0
Vpq6 q_6 xdut.xcore.xarr.xt7_1.xc1_2.q 0
Vpqb6 qb_6 xdut.xcore.xarr.xt7_1.xc1_2.qb 0
Vpq7 q_7 xdut.xcore.xarr.xt7_1.xc1_3.q 0
Vpqb7 qb_7 xdut.xcore.xarr.xt7_1.xc1_3.qb 0
Vpq8 q_8 xdut.xcore.xarr.xt7_2.xc1_0.q 0
Vpqb8 qb_8 xdut.xcore.xarr.xt7_2.xc1_0.qb 0
Vpq9 q_9 xdut.xcore.xarr.xt7_2.xc1_1.q 0
Vpqb9 qb_9 xdut.xcore.xarr.xt7_2.xc1_1.qb 0
Vpq10 q_10 xdut.xcore.xarr.xt7_2.xc1_2.q 0
Vpqb10 qb_10 xdut.xcore.xarr.xt7_2.xc1_2.qb 0
Vpq11 q_11 xdut.xcore.xarr.xt7_2.xc1_3.q 0
Vpqb11 qb_11 xdut.xcore.xarr.xt7_2.xc1_3.qb 0
Vpq12 q_12 xdut.xcore.xarr.xt7_3.xc1_0.q 0
Vpqb12 qb_12 xdut.xcore.xarr.xt7_3.xc1_0.qb 0
Vpq13 q_13 xdut.xcore.xarr.xt7_3.xc1_1.q 0
Vpqb13 qb_13 xdut.xcore.xarr.xt7_3.xc1_1.qb 0
Vpq14 q_14 xdut.xcore.xarr.xt7_3.xc1_2.q 0
Vpqb14 qb_14 xdut.xcore.xarr.xt7_3.xc1_2.qb 0
Vpq15 q_15 xdut.xcore.xarr.xt7_3.xc1_3.q 0
Vpqb15 qb_15 xdut.xcore.xarr.xt7_3.xc1_3.qb 0

.tran 0.02n {tstop} 0 0.5n uic

.control
save v(clk) v(wwl15) v(q_0) v(qb_0) v(q_1) v(qb_1) v(q_2) v(qb_2) v(q_3) v(qb_3) v(q_4) v(qb_4) v(q_5) v(qb_5) v(q_6) v(qb_6) v(q_7) v(qb_7) v(q_8) v(qb_8) v(q_9) v(qb_9) v(q_10) v(qb_10) v(q_11) v(qb_11) v(q_12) v(qb_12) v(q_13) v(qb_13) v(q_14) v(qb_14) v(q_15) v(qb_15)
run
set wr_singlescale
set wr_vecnames
wrdata write_wave.txt v(clk) v(wwl15) v(q_0) v(qb_0) v(q_1) v(qb_1) v(q_2) v(qb_2) v(q_3) v(qb_3) v(q_4) v(qb_4) v(q_5) v(qb_5) v(q_6) v(qb_6) v(q_7) v(qb_7) v(q_8) v(qb_8) v(q_9) v(qb_9) v(q_10) v(qb_10) v(q_11) v(qb_11) v(q_12) v(qb_12) v(q_13) v(qb_13) v(q_14) v(qb_14) v(q_15) v(qb_15)
.endc
.end
