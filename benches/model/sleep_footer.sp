sleep model: read stack leakage of one drawn tile with its footers as built and held on
* The tile is awake: VDD and VDDP are up, the write wordlines are low and the write bitlines
* hold the complement of the stored data. Every read bitline is held at a level between the
* sense trip (level 0) and VDD (level 1). The model gives trip, the sense inverter's trip from
* the keeper deck.

.param level=1 data=1 fen0=0 fen1=0 rwl0=0

Vpwr vpwr 0 {vdd}
Vrbla rbla 0 {level*vdd + (1-level)*trip}
Vrblb rblb 0 {level*vdd + (1-level)*trip}
Vwbl wbl 0 {(1-data)*vdd}
Vwblb wblb 0 {data*vdd}
Vwwl wwl 0 0
Vfen0 fen0 0 {fen0*vdd}
Vfen1 fen1 0 {fen1*vdd}
Vrwla0 rwla0 0 {rwl0*vdd}
Vlow low 0 0

XT wwl wwl rwla0 low low low fen0 fen1 vgnd0 vgnd1 wbl wbl wbl wbl wblb wblb wblb wblb
+ rbla rbla rbla rbla rblb rblb rblb rblb vpwr 0 tile

* every cell holds data
.ic v(xt.xc0_0_q)={data*vdd} v(xt.xc0_0_qb)={(1-data)*vdd} v(xt.xc0_1_q)={data*vdd} v(xt.xc0_1_qb)={(1-data)*vdd}
.ic v(xt.xc0_2_q)={data*vdd} v(xt.xc0_2_qb)={(1-data)*vdd} v(xt.xc0_3_q)={data*vdd} v(xt.xc0_3_qb)={(1-data)*vdd}
.ic v(xt.xc1_0_q)={data*vdd} v(xt.xc1_0_qb)={(1-data)*vdd} v(xt.xc1_1_q)={data*vdd} v(xt.xc1_1_qb)={(1-data)*vdd}
.ic v(xt.xc1_2_q)={data*vdd} v(xt.xc1_2_qb)={(1-data)*vdd} v(xt.xc1_3_q)={data*vdd} v(xt.xc1_3_qb)={(1-data)*vdd}

* An unread row's VGND floats up as its stacks charge it, which takes about 1 ms to settle
* at ff_hot, so each case runs 2 ms.
.option method=gear gmin=1e-15

.control
set num_threads=1
save i(vpwr) i(vrbla) i(vrblb) i(vwbl) i(vwblb)
set wr_singlescale
set wr_vecnames

* unread rows, every cell a 1, footers off as built
alterparam data=1
alterparam fen0=0
alterparam fen1=0
alterparam rwl0=0
foreach level 1 0
  alterparam level=$level
  reset
  tran 10n 2m 0 50u uic
  wrdata sleep_footer_built_{$level}.txt i(vpwr) i(vrbla) i(vrblb) i(vwbl) i(vwblb)
end

* unread rows, every cell a 1, footers held on
alterparam fen0=1
alterparam fen1=1
foreach level 1 0
  alterparam level=$level
  reset
  tran 10n 2m 0 50u uic
  wrdata sleep_footer_held_{$level}.txt i(vpwr) i(vrbla) i(vrblb) i(vwbl) i(vwblb)
end

* port A reads a 0 from row 0, row 1 unread
alterparam data=0
alterparam fen1=0
alterparam rwl0=1
foreach level 1 0
  alterparam level=$level
  reset
  tran 10n 2m 0 50u uic
  wrdata sleep_footer_zero_{$level}.txt i(vpwr) i(vrbla) i(vrblb) i(vwbl) i(vwblb)
end
.endc
.end
