tile read bench, bitline discharge through one stack and the row's footers

* Rows 0 and 1 of the array are four whole tiles, so the read row has all 32 stacks and all four
* footers. Bits 0 to 3 have whole 16-row read columns, eight tiles tall, and every other
* bitline carries the other 14 cells as capacitance.

* Only the tile is drawn. The periphery comes from its schematics, which the configuration
* does not list as cells, so that the row judges the extracted tile alone.
.include cells/inv_1.spice
.include cells/inv_3.spice
.include cells/nand2_2.spice
.include cells/nor2_1.spice
.include cells/tgate.spice
.include cells/cinv.spice
.include cells/column.spice

.param tsel=2n tedge=60p

* supplies
VSUPPLY vpwr 0 {vdd}

* row drivers: clocked selects through 500 ohm into the decoder's inv_3 and nand2_2
VSELA sela_src 0 PWL(0 {vdd} {tsel} {vdd} {tsel+tedge} 0)
VSELB selb_src 0 PWL(0 {vdd} {tsel} {vdd} {tsel+tedge} 0)
RSELA sela_src sela_n 500
RSELB selb_src selb_n 500
XDA sela_n rwla0 vpwr 0 inv_3
XDB selb_n rwlb0 vpwr 0 inv_3
XFEN sela_n selb_n fen0 vpwr 0 nand2_2

* write ones into row 0 first
VSELW selw_src 0 PWL(0 {vdd} 0.1n {vdd} {0.1n+tedge} 0 1.4n 0 {1.4n+tedge} {vdd})
RSELW selw_src selw_n 500
XDW selw_n wwl0 vpwr 0 inv_3
RWBL0 vpwr wbl0 1k
RWBLB0 0 wblb0 1k
RWBL1 vpwr wbl1 1k
RWBLB1 0 wblb1 1k
RWBL2 vpwr wbl2 1k
RWBLB2 0 wblb2 1k
RWBL3 vpwr wbl3 1k
RWBLB3 0 wblb3 1k
RWBL4 vpwr wbl4 1k
RWBLB4 0 wblb4 1k
RWBL5 vpwr wbl5 1k
RWBLB5 0 wblb5 1k
RWBL6 vpwr wbl6 1k
RWBLB6 0 wblb6 1k
RWBL7 vpwr wbl7 1k
RWBLB7 0 wblb7 1k
RWBL8 vpwr wbl8 1k
RWBLB8 0 wblb8 1k
RWBL9 vpwr wbl9 1k
RWBLB9 0 wblb9 1k
RWBL10 vpwr wbl10 1k
RWBLB10 0 wblb10 1k
RWBL11 vpwr wbl11 1k
RWBLB11 0 wblb11 1k
RWBL12 vpwr wbl12 1k
RWBLB12 0 wblb12 1k
RWBL13 vpwr wbl13 1k
RWBLB13 0 wblb13 1k
RWBL14 vpwr wbl14 1k
RWBLB14 0 wblb14 1k
RWBL15 vpwr wbl15 1k
RWBLB15 0 wblb15 1k

* precharge, released just before the wordlines rise
VPCH pch_src 0 PWL(0 0 {tsel-0.1n} 0 {tsel-0.1n+tedge} {vdd})
RPCH pch_src pch_n 200

* read row: tile row 0, four tiles
XT0_0 wwl0 0 rwla0 0 rwlb0 0 fen0 0 vgnd0 vgnd1 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 rbla0 rbla1 rbla2 rbla3 rblb0 rblb1 rblb2 rblb3 vpwr 0 tile
XT0_1 wwl0 0 rwla0 0 rwlb0 0 fen0 0 vgnd0 vgnd1 wbl4 wbl5 wbl6 wbl7 wblb4 wblb5 wblb6 wblb7 rbla4 rbla5 rbla6 rbla7 rblb4 rblb5 rblb6 rblb7 vpwr 0 tile
XT0_2 wwl0 0 rwla0 0 rwlb0 0 fen0 0 vgnd0 vgnd1 wbl8 wbl9 wbl10 wbl11 wblb8 wblb9 wblb10 wblb11 rbla8 rbla9 rbla10 rbla11 rblb8 rblb9 rblb10 rblb11 vpwr 0 tile
XT0_3 wwl0 0 rwla0 0 rwlb0 0 fen0 0 vgnd0 vgnd1 wbl12 wbl13 wbl14 wbl15 wblb12 wblb13 wblb14 wblb15 rbla12 rbla13 rbla14 rbla15 rblb12 rblb13 rblb14 rblb15 vpwr 0 tile

* rest of the bit 0 to 3 columns, idle rows
XT1_0 0 0 0 0 0 0 0 0 vgnd2 vgnd3 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 rbla0 rbla1 rbla2 rbla3 rblb0 rblb1 rblb2 rblb3 vpwr 0 tile
XT2_0 0 0 0 0 0 0 0 0 vgnd4 vgnd5 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 rbla0 rbla1 rbla2 rbla3 rblb0 rblb1 rblb2 rblb3 vpwr 0 tile
XT3_0 0 0 0 0 0 0 0 0 vgnd6 vgnd7 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 rbla0 rbla1 rbla2 rbla3 rblb0 rblb1 rblb2 rblb3 vpwr 0 tile
XT4_0 0 0 0 0 0 0 0 0 vgnd8 vgnd9 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 rbla0 rbla1 rbla2 rbla3 rblb0 rblb1 rblb2 rblb3 vpwr 0 tile
XT5_0 0 0 0 0 0 0 0 0 vgnd10 vgnd11 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 rbla0 rbla1 rbla2 rbla3 rblb0 rblb1 rblb2 rblb3 vpwr 0 tile
XT6_0 0 0 0 0 0 0 0 0 vgnd12 vgnd13 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 rbla0 rbla1 rbla2 rbla3 rblb0 rblb1 rblb2 rblb3 vpwr 0 tile
XT7_0 0 0 0 0 0 0 0 0 vgnd14 vgnd15 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3 rbla0 rbla1 rbla2 rbla3 rblb0 rblb1 rblb2 rblb3 vpwr 0 tile

* the other 14 cells of bits 4 to 15, as 1.6 fF a cell: about 1.1 fF of wire from the
* tile's extraction and 0.5 fF of access drain junction and overlap
CRBLA4 rbla4 0 22.4f
CRBLB4 rblb4 0 22.4f
CRBLA5 rbla5 0 22.4f
CRBLB5 rblb5 0 22.4f
CRBLA6 rbla6 0 22.4f
CRBLB6 rblb6 0 22.4f
CRBLA7 rbla7 0 22.4f
CRBLB7 rblb7 0 22.4f
CRBLA8 rbla8 0 22.4f
CRBLB8 rblb8 0 22.4f
CRBLA9 rbla9 0 22.4f
CRBLB9 rblb9 0 22.4f
CRBLA10 rbla10 0 22.4f
CRBLB10 rblb10 0 22.4f
CRBLA11 rbla11 0 22.4f
CRBLB11 rblb11 0 22.4f
CRBLA12 rbla12 0 22.4f
CRBLB12 rblb12 0 22.4f
CRBLA13 rbla13 0 22.4f
CRBLB13 rblb13 0 22.4f
CRBLA14 rbla14 0 22.4f
CRBLB14 rblb14 0 22.4f
CRBLA15 rbla15 0 22.4f
CRBLB15 rblb15 0 22.4f

* read columns: whole on bits 0 to 3, precharge, keeper and sense on the rest
XCA0 rbla0 pch_n vpwr 0 0 qa0 vpwr 0 column
XCB0 rblb0 pch_n vpwr 0 0 qb0 vpwr 0 column
XCA1 rbla1 pch_n vpwr 0 0 qa1 vpwr 0 column
XCB1 rblb1 pch_n vpwr 0 0 qb1 vpwr 0 column
XCA2 rbla2 pch_n vpwr 0 0 qa2 vpwr 0 column
XCB2 rblb2 pch_n vpwr 0 0 qb2 vpwr 0 column
XCA3 rbla3 pch_n vpwr 0 0 qa3 vpwr 0 column
XCB3 rblb3 pch_n vpwr 0 0 qb3 vpwr 0 column
XEA4 rbla4 pch_n vpwr 0 bitline_end
XEB4 rblb4 pch_n vpwr 0 bitline_end
XEA5 rbla5 pch_n vpwr 0 bitline_end
XEB5 rblb5 pch_n vpwr 0 bitline_end
XEA6 rbla6 pch_n vpwr 0 bitline_end
XEB6 rblb6 pch_n vpwr 0 bitline_end
XEA7 rbla7 pch_n vpwr 0 bitline_end
XEB7 rblb7 pch_n vpwr 0 bitline_end
XEA8 rbla8 pch_n vpwr 0 bitline_end
XEB8 rblb8 pch_n vpwr 0 bitline_end
XEA9 rbla9 pch_n vpwr 0 bitline_end
XEB9 rblb9 pch_n vpwr 0 bitline_end
XEA10 rbla10 pch_n vpwr 0 bitline_end
XEB10 rblb10 pch_n vpwr 0 bitline_end
XEA11 rbla11 pch_n vpwr 0 bitline_end
XEB11 rblb11 pch_n vpwr 0 bitline_end
XEA12 rbla12 pch_n vpwr 0 bitline_end
XEB12 rblb12 pch_n vpwr 0 bitline_end
XEA13 rbla13 pch_n vpwr 0 bitline_end
XEB13 rblb13 pch_n vpwr 0 bitline_end
XEA14 rbla14 pch_n vpwr 0 bitline_end
XEB14 rblb14 pch_n vpwr 0 bitline_end
XEA15 rbla15 pch_n vpwr 0 bitline_end
XEB15 rblb15 pch_n vpwr 0 bitline_end

* the column's bitline devices, without the latch and driver
.subckt bitline_end RBL PCH_N VDDP VSS
XPRE RBL PCH_N VDDP VDDP sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKEEP RBL SO VDDP VDDP sky130_fd_pr__pfet_01v8 W=0.42 L=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN SO RBL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP SO RBL VDDP VDDP sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends

* sense trip: the column's sense inverter with its input on its output
XTN trip trip 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTP trip trip vpwr vpwr sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.tran 5p 4.5n 0 20p

.control
save v(rwla0) v(rwlb0) v(trip) v(vgnd0) v(rbla0) v(rblb0) v(rbla1) v(rblb1) v(rbla2) v(rblb2) v(rbla3) v(rblb3)
run

* trip voltage and wordline edges
let half = 0.5 * @vsupply[dc]
let vtrip = -1
let wla = -1
let wlb = -1
meas tran vtrip find v(trip) at=1.9n
meas tran wla when v(rwla0)=$&half rise=1
meas tran wlb when v(rwlb0)=$&half rise=1

* virtual ground at the wordline's mid-rise, where the idle row left it floating
let vgnd_wl = -1
meas tran vgnd_wl find v(vgnd0) when v(rwla0)=$&half rise=1

* bitline crossings, every bit and port of the whole columns
let failed = 0
if vtrip < 0 | wla < 0 | wlb < 0 | vgnd_wl < 0
  let failed = 1
end
let worst = 0
let ta0 = -1
meas tran ta0 when v(rbla0)=$&vtrip fall=1 from=1.9n
if ta0 < 0
  let failed = 1
  echo tile_read: rbla0 never reached the trip
else
  let worst = max(worst, ta0 - wla)
end
let ta1 = -1
meas tran ta1 when v(rbla1)=$&vtrip fall=1 from=1.9n
if ta1 < 0
  let failed = 1
  echo tile_read: rbla1 never reached the trip
else
  let worst = max(worst, ta1 - wla)
end
let ta2 = -1
meas tran ta2 when v(rbla2)=$&vtrip fall=1 from=1.9n
if ta2 < 0
  let failed = 1
  echo tile_read: rbla2 never reached the trip
else
  let worst = max(worst, ta2 - wla)
end
let ta3 = -1
meas tran ta3 when v(rbla3)=$&vtrip fall=1 from=1.9n
if ta3 < 0
  let failed = 1
  echo tile_read: rbla3 never reached the trip
else
  let worst = max(worst, ta3 - wla)
end
let tb0 = -1
meas tran tb0 when v(rblb0)=$&vtrip fall=1 from=1.9n
if tb0 < 0
  let failed = 1
  echo tile_read: rblb0 never reached the trip
else
  let worst = max(worst, tb0 - wlb)
end
let tb1 = -1
meas tran tb1 when v(rblb1)=$&vtrip fall=1 from=1.9n
if tb1 < 0
  let failed = 1
  echo tile_read: rblb1 never reached the trip
else
  let worst = max(worst, tb1 - wlb)
end
let tb2 = -1
meas tran tb2 when v(rblb2)=$&vtrip fall=1 from=1.9n
if tb2 < 0
  let failed = 1
  echo tile_read: rblb2 never reached the trip
else
  let worst = max(worst, tb2 - wlb)
end
let tb3 = -1
meas tran tb3 when v(rblb3)=$&vtrip fall=1 from=1.9n
if tb3 < 0
  let failed = 1
  echo tile_read: rblb3 never reached the trip
else
  let worst = max(worst, tb3 - wlb)
end

* print only when every measure succeeded
if failed = 0
  let discharge = worst * 1e9
  let trip_v = vtrip
  let vgnd_wl_mv = vgnd_wl * 1e3
  echo trip_v = $&trip_v
  echo vgnd_wl_mv = $&vgnd_wl_mv
  echo discharge_ns = $&discharge
else
  echo tile_read: a measure failed so there is no figure
end
rusage all
.endc

.end
