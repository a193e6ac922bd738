macro bench, whole register file at work
.include netlist/array.spice
.include benches/harness.spice
.include benches/macro_stim.spice

* Bypass skips a device whose terminals have not moved since its last evaluation. It cut the
* run time of a 1,750-device read deck by 17%, with the same number of time points.
.option bypass=1

.tran 0.05n {tstop} 0 1n uic

.control
save v(clk) v(sleep) v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qa8) v(qa9) v(qa10) v(qa11) v(qa12) v(qa13) v(qa14) v(qa15) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15) i(vmacro)

run
rusage all

set wr_singlescale
set wr_vecnames
wrdata macro_wave.txt v(clk) v(sleep) v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qa8) v(qa9) v(qa10) v(qa11) v(qa12) v(qa13) v(qa14) v(qa15) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14) v(qb15) i(vmacro)
.endc
.end
