write bench, rows 14 and 15 written in turn with whole write columns, each write of the opposite data
.include benches/harness_write.spice
.include benches/write_stim.spice

* probes on the write wordlines, bitlines and the far tile's cells
Vpwwl14 wwl14 xdut.xcore.wwl14 0
Vpwwl15 wwl15 xdut.xcore.wwl15 0
Vpwbl14 wbl14 xdut.xcore.wbl14 0
Vpwblb14 wblb14 xdut.xcore.wblb14 0
Vpwbl15 wbl15 xdut.xcore.wbl15 0
Vpwblb15 wblb15 xdut.xcore.wblb15 0
Vpq14_12 q14_12 xdut.xcore.xarr.xt7_3.xc0_0_q 0
Vpqb14_12 qb14_12 xdut.xcore.xarr.xt7_3.xc0_0_qb 0
Vpq14_13 q14_13 xdut.xcore.xarr.xt7_3.xc0_1_q 0
Vpqb14_13 qb14_13 xdut.xcore.xarr.xt7_3.xc0_1_qb 0
Vpq14_14 q14_14 xdut.xcore.xarr.xt7_3.xc0_2_q 0
Vpqb14_14 qb14_14 xdut.xcore.xarr.xt7_3.xc0_2_qb 0
Vpq14_15 q14_15 xdut.xcore.xarr.xt7_3.xc0_3_q 0
Vpqb14_15 qb14_15 xdut.xcore.xarr.xt7_3.xc0_3_qb 0
Vpq15_12 q15_12 xdut.xcore.xarr.xt7_3.xc1_0_q 0
Vpqb15_12 qb15_12 xdut.xcore.xarr.xt7_3.xc1_0_qb 0
Vpq15_13 q15_13 xdut.xcore.xarr.xt7_3.xc1_1_q 0
Vpqb15_13 qb15_13 xdut.xcore.xarr.xt7_3.xc1_1_qb 0
Vpq15_14 q15_14 xdut.xcore.xarr.xt7_3.xc1_2_q 0
Vpqb15_14 qb15_14 xdut.xcore.xarr.xt7_3.xc1_2_qb 0
Vpq15_15 q15_15 xdut.xcore.xarr.xt7_3.xc1_3_q 0
Vpqb15_15 qb15_15 xdut.xcore.xarr.xt7_3.xc1_3_qb 0

.tran 0.02n {tstop} 0 0.5n uic

.control
save v(clk) v(wwl14) v(wwl15) v(wbl14) v(wblb14) v(wbl15) v(wblb15) v(q14_12) v(qb14_12) v(q14_13) v(qb14_13) v(q14_14) v(qb14_14) v(q14_15) v(qb14_15) v(q15_12) v(qb15_12) v(q15_13) v(qb15_13) v(q15_14) v(qb15_14) v(q15_15) v(qb15_15)
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata write_wave.txt v(clk) v(wwl14) v(wwl15) v(wbl14) v(wblb14) v(wbl15) v(wblb15) v(q14_12) v(qb14_12) v(q14_13) v(qb14_13) v(q14_14) v(qb14_14) v(q14_15) v(qb14_15) v(q15_12) v(qb15_12) v(q15_13) v(qb15_13) v(q15_14) v(qb15_14) v(q15_15) v(qb15_15)
.endc
.end
