sleep bench, whole register file from a cold wake through two sleeps
.include netlist/array.spice
.include benches/harness.spice
.include benches/sleep_stim.spice

* Gear integration, because trapezoidal steps of 50 ns ring the supply current by +-10 uA around
* a sleep current of nanoamps.
.option method=gear

* Bypass skips a device whose terminals have not moved since its last evaluation. It cut the
* run time of a 1,750-device read deck by 17%, with the same number of time points.
.option bypass=1

* A TMAX of 50 ns runs the 50 us stopped-clock sleep in about 1,000 steps, about 2 minutes of
* the run. With 500 ns steps a sequencer flop flipped 8.5 us into the sleep at fs_hot, and
* with 50 ns it held. The sources' corners still set breakpoints at every edge.
.tran 0.05n {tstop} 0 50n uic

.control
save v(clk) v(sleep) v(ready) v(vddp) v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qa8) v(qa9) v(qa10) v(qa11) v(qa12) v(qa13) v(qa14) v(qa15) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15) i(vmacro) v(xdut.seg1_n) v(xdut.seg2_n) v(xdut.iso) v(xdut.xcore.wwl0) v(xdut.xcore.wwl1) v(xdut.xcore.wwl2) v(xdut.xcore.wwl3) v(xdut.xcore.wwl4) v(xdut.xcore.wwl5) v(xdut.xcore.wwl6) v(xdut.xcore.wwl7) v(xdut.xcore.wwl8) v(xdut.xcore.wwl9) v(xdut.xcore.wwl10) v(xdut.xcore.wwl11) v(xdut.xcore.wwl12) v(xdut.xcore.wwl13) v(xdut.xcore.wwl14) v(xdut.xcore.wwl15)

run
rusage all

set wr_singlescale
set wr_vecnames
wrdata sleep_wave.txt v(clk) v(sleep) v(ready) v(vddp) v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qa8) v(qa9) v(qa10) v(qa11) v(qa12) v(qa13) v(qa14) v(qa15) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15) i(vmacro) v(xdut.seg1_n) v(xdut.seg2_n) v(xdut.iso) v(xdut.xcore.wwl0) v(xdut.xcore.wwl1) v(xdut.xcore.wwl2) v(xdut.xcore.wwl3) v(xdut.xcore.wwl4) v(xdut.xcore.wwl5) v(xdut.xcore.wwl6) v(xdut.xcore.wwl7) v(xdut.xcore.wwl8) v(xdut.xcore.wwl9) v(xdut.xcore.wwl10) v(xdut.xcore.wwl11) v(xdut.xcore.wwl12) v(xdut.xcore.wwl13) v(xdut.xcore.wwl14) v(xdut.xcore.wwl15)
.endc
.end
