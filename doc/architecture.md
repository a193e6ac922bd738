# Architecture as built

The macro is a 16-word by 16-bit register file with two read ports (A and B) and one write port on SKY130, for a 100 MHz pipeline. The array of 10T cells stays on VDD (the net VPWR in the netlists). The periphery runs from VDDP behind a two-segment PMOS header. A sequencer on VDD, placed and routed from sky130_fd_sc_hd cells by the stock flow, drives the header's segment enables, the isolation signal ISO and READY. This page describes the design as it is built and names where it departs from the first plan.

## Timing of one cycle

Every input is sampled at the rising edge of CLK. The read addresses pass through latches (`rlatch`) that are transparent while CLK is low. The write address, WE and data go into rising-edge registers (`wflop`). The latch and register clocks are CKLB, an `inv_8` straight from the CLK pin, and CKL, one stage later. Every latch and register input first passes a slow inverter (`inv_slow`, 0.8 um gates), which holds the sampled value past the closing clock. This gives a hold time of 0 ns at the pin against a kit flop on the same clock.

While CLK is high, RCLK (CLK AND SEG1_ON, a NAND2 and an `inv_8` from the pin) enables the row NAND3 of each read port. The selected read wordlines rise, and FEN, the NAND of the two ports' active-low row selects, turns on the footers of every row that either port reads. The read bitlines discharge through the selected stacks, a skewed inverter senses each one, and the output latches are transparent. The sense inverter (0.84 um nfet, 3 um pfet) is twice as wide as the first one, so that its trip's mismatch leaves the keeper case its margin when a write's bitlines couple into a bitline that must stay high. QA and QB are NOR(latch, ISO) drivers into 20 fF.

While CLK is low, WCLK (NOT CLK AND NOT ISO) enables the write row NAND3, whose other inputs are the predecoded write address, and the low address pair's predecode includes the registered WE. A cycle with WE low therefore raises no write wordline. Each register's true output Q passes one long inverter (`inv_long`, 1.2 um gates) and its complement QN a second, slow one (`inv_slow`). DR and the write address therefore change only after the previous write wordline has fallen at the rising edge. The write hold, from that wordline at 10% of the supply to the first 10% movement of the next write's bitline pair, is at least 0.25 ns at every corner (write bench). Between writes each bitline pair is held as a latch, by cross-coupled pfets to VDDP and cross-coupled minimum nfets to VSS, so neither bitline floats once WEN falls.

The output latches close on OCLK, two stages from the pin. The precharge clock is NOR(CLK, OCLK) through an inverter. It turns precharge off straight from the rising edge, ahead of the read wordlines, and turns it on only after OCLK has closed the output latches.

An output that holds a 1 dips toward 0 at every rising edge while its latch is open onto a bitline that is still precharged, and recovers when the read settles. The read bench measures how soon after CLK an output first moves (`output_hold_ns`, the CLK pin's rise to an output 10% of the supply away from its previous level).

The macro accepts a CLK duty cycle from 45% to 55%. The sleep bench runs a 45% low phase, which shortens segment 1's ramp before the ready edge and the write that follows it. The macro bench runs a 45% high phase, which shortens the read and the output latch's window. The read bench runs both, a 4.5 ns low phase before its ready edge and 4.5 ns high phases after it.

## Cell and tile

| device | type | size (W/L um) | reason |
|---|---|---|---|
| pull-ups | pfet_01v8 | 0.42/0.15 | weak, so the write pair wins at fs_hot, the kit's slow-nfet, fast-pfet corner |
| pull-downs | nfet_01v8 | 0.42/0.15 | hold margin |
| write pair | nfet_01v8 | 0.55/0.15 | on WWL, to WBL and WBLB |
| read stacks | nfet_01v8_lvt | 0.5/0.15 | access device on RWLA or RWLB at the bitline, data device on Q, ending on the row's VGND |

The drawn unit is a tile of 2 rows by 4 bits with one 3 um nfet_01v8 footer a row, drawn by `layout/tile.tcl` in Magic. The bit cell is 3.6 um by 4.7 um (16.9 um2), against the plan's estimate of 3.2 um by 3.0 um, and the tile is 17.2 um by 9.4 um (162.8 um2). The height is set by the stack of device bands (read strips, data gates, write wordline contacts, nMOS row, cross-coupling, pMOS row). Every read stack is drawn as the same horizontal LVT strip, at one pitch and in one orientation, so the two ports and every bit see equal devices. Keeping that orientation means the second row is not mirrored, so the rows do not share a supply rail. Each row has its own VSS and VPWR tracks, joined by metal1 straps in the footer column in the middle of the tile. Metal2 carries the row lines and metal1 the bitlines, and tiles abut on every side. The array is 8 by 4 tiles, so each row has four footers in parallel, about 69 um by 75 um in all.

Every bench simulates the tile from its extraction (capacitance only). The extraction puts 2.1 to 2.3 fF of wiring on each read bitline and 4.7 to 5.9 fF on each row line per tile, against the 1.2 fF and 2.6 fF that the schematic estimated, and 75.2 fF in all.

In a row that neither port reads, FEN is low, so every path from a read bitline to VSS has both its access device and its footer off. While the other port discharges its bitlines, an unread row's VGND can sink toward them through that port's off access devices, so the read bench's keeper case has the other port discharging. An idle row's VGND floats up toward the bitlines, and a read first pulls it down through the footers, which the tile's discharge bench includes.

## Isolation and sleep

ISO from the sequencer is buffered in the header block on VDD (ISO and ISON). ISON gates WCLK, so every write wordline is held low in logic while ISO is high, and ISO is the second input of every output NOR. The read side follows segment 1 instead. The header buffers SEG1_N into SEG1_ON, which gates RCLK, and SEG1_OFF, which drives the holders of RWLA, RWLB and FEN. Segment 1 turns on at the falling edge before the ready edge, half a cycle before ISO falls, and RCLK is low anyway while CLK is low, so the read launched on the ready edge runs as fast as a running read. A read wordline that glitches while VDDP ramps disturbs no cell, because the read stacks do not touch the storage nodes, and precharge is on through that low phase. Small NMOS holders on VDD keep every line low while VDDP is down, those of WWL and the outputs on ISO and those of the read side on SEG1_OFF. ISO must still fall through the output NORs before a running read's data reaches them, or the ready edge would read late at the outputs, so the flow's constraints bound its delay from CLK. The WE register is not cleared by ISO. It loads at every rising edge, the ready edge included, and the write wordline clock is held off until ISO falls. ISO falls after CLK has risen at the ready edge, so the write clock is off when the gate opens, and a write launched on the ready edge takes place in the low phase that follows.

RST_N, an asynchronous active-low reset on VDD, puts the sequencer in the sleep state (both segments off, ISO high, READY low).

SLEEP reaches the sequencer's rising-edge clock gate and flops through five kit clock delay buffers (sky130_fd_sc_hd__clkdlybuf4s50_1), which hold it back longer than the gated clock takes to reach the flops. The kit's delay gate sky130_fd_sc_hd__dlygate4sd3_1 is kept out of the sequencer, the flow's hold buffers included, because its 0.5 um long hvt pfet falls in a model bin that ngspice cannot evaluate at the ss corner. A SLEEP launched by a flop whose clock leads CLK is therefore taken only at the next edge. Its hold at the pin is -0.969 ns at worst and its set-up 3.175 ns (doc/pin-timing.md), and the datasheet guarantees a hold of -0.90 ns, the minimum input delay of the flow's constraints. A falling SLEEP may come up to 3.5 ns after CLK rises, its maximum input delay there. The falling-edge gate and flop take SLEEP from the pin, because a falling SLEEP must reach them within the high phase. The flow keeps the delay cells and a clkbuf_2 behind the rising-edge gate by a dont_touch, builds its clock tree behind that buffer only, so that CLK drives both gates directly and nothing ahead of them switches while the macro sleeps with CLK running, and drives the ports from the logic without port buffers. ISO's flop takes the rising gate's output ahead of the buffer, and ISO's fall carries an output delay of 8.45 ns in the constraints, 1.55 ns after CLK at the slow Liberty corner, so that it reaches the output NORs before the data of the slowest running read. In the read bench at ss_cold, -40 C ISO leaves the sequencer 0.64 ns after CLK and reaches 10% at the NORs at 1.19 ns, 0.36 ns ahead of the slowest latch output. The constraints time every half cycle at 4.5 ns, the shorter phase of a 45% or 55% duty cycle, by 0.5 ns more clock uncertainty between opposite edges. Every bench simulates the routed netlist with each net's routed capacitance. The sequencer turns segment 1 on at the first falling edge that sees SLEEP low. The next rising edge turns segment 2 on, drops ISO and raises READY. The rising edge that sees SLEEP high drops READY, raises ISO and turns both segments off, so CLK may stop at either level after it, or keep running.

The sequencer gates its own clock while asleep. Two kit clock gates (`sky130_fd_sc_hd__dlclkp_1`), one on CLK for the rising-edge flops and one on its inverse for the falling-edge flop, are enabled while SLEEP is low or segment 1 is on. The falling-edge gate latches its enable while CLK is high, so the falling edge after SLEEP falls still reaches the segment 1 flop, and the wake still takes two edges. A clock that runs through sleep costs 2.6 uA at ff_hot in the sleepclk bench (a lower bound, from the kit cells' schematic netlists), counting the sequencer, the header and the clock tree, against 5.6 uA before the gates were added.

| header part | device | size |
|---|---|---|
| segment 1 | pfet_01v8_hvt | 120 x 7/0.15 um, gate slewed by a weak driver on VDD |
| segment 2 | pfet_01v8_hvt | 80 x 7/0.15 um |
| decoupling | nfet_01v8 MOS capacitor | 160 x 5/4 um, 26.8 pF |

The header was sized with scratch benches of its own, which are not committed (an ideal capacitor and current source stood in for the periphery there). In those runs high-Vt segments leaked about 20 pA/um at ff_hot against 90 nA/um for the standard device, and segment 1 brought VDDP from 0 V to 95% in 3.37 ns at ss_cold, measured from SEG1_N, with its own 26.8 pF of decoupling, 12 pF of periphery and 5 mA of short-circuit current on VDDP.

### Where the sleep current flows

The table splits the sleep current with CLK stopped low and VDDP discharged, after 3 us of sleep. It comes from scratch copies of the sleep bench, at ff_hot and fs_hot, with a zero-volt source in series with each block's supply pin. These decks are not committed. The holders draw nothing from VDD, because the lines they hold are already at 0 V with VDDP down, so their gate drive is counted in the header's ISO buffers.

| corner | array | header and ISO buffers | sequencer | whole macro |
|---|---|---|---|---|
| ff_hot, 1.98 V, 100 C | 1.686 uA | 0.040 uA | 0.006 uA | 1.732 uA |
| fs_hot, 1.62 V, 100 C | 2.060 uA | 0.030 uA | 0.003 uA | 2.093 uA |

The array is 97% of the sleep current, about 6.6 nA a cell at ff_hot and 8.0 nA at fs_hot. fs_hot is therefore the worst corner for sleep current, although the specification's row is at ff_hot. A running clock adds about 2.5 uA at ff_hot (sleepclk bench), a lower bound, from the kit cells' schematic netlists.

## Behavioural model

The model (regfile/model.py) gives read access as the sum of four stages. The clock stage runs from the CLK pin to RCLK, the later of the ready edge and a running edge. Since segment 1's state opens the read clock half a cycle before the ready edge, the two differ by a few picoseconds. The wordline stage runs from RCLK to the centre of the rise of a stack's current, not to RWL at half the supply, because the stack is still turning on while RWL rises, and timing it from the 50% point left the bitline stage 20 to 24% short. The bitline stage is the read bitline's capacitance times the swing from the precharge level to the sense inverter's trip, over the stack's current with all 32 stacks of the row on the four footers. The output stage is timed on real reads of the column deck, because a linear bitline ramp read 6 to 14% fast. The energies per read, per write and per idle cycle come from the same decks. The sleep model (regfile/sleep_model.py) sums subthreshold and junction leakage of the array, the header with VDDP settled, the holders and the sequencer, each fitted to its block deck at two supplies and three temperatures, and charges VDDP through segment 1 for the wake.

The model leaves out the write address registers and predecode, the leakage of the array and the periphery while awake, and the periphery's short-circuit current while VDDP ramps. Its wake load uses a 12 pF estimate of the periphery, which draws more charge than the whole macro does, so its wake energy is an upper bound.

## Benches

| bench | circuit | figures |
|---|---|---|
| macro | whole macro, 5,173 transistors with the bench's input buffers (m-multiplied instances counted once). Starts asleep, wakes in two edges, a read and a write on the ready edge, checkerboard and inverse to every word with both ports reading words already written, two cycles with WE low on words whose data differ from the bitlines, each read in the next cycle, ten cycles of seeded random traffic, read-back of the last two writes, and a stop 1 ns after the last edge | errors, power_mw |
| sleep | whole macro. Starts asleep with VDDP at 0 V and the sequencer, the header's gates and the ISO buffers at their reset values, checks that VDDP is below 0.1 V at the falling edge that starts the first wake, a read and a write on that ready edge, 50 us of sleep with CLK stopped high, a wake with a read and a write, 1 us of sleep with CLK stopped low, a wake with a read and a write, then every word on both ports, which also reads back the three ready-edge writes. Each ready edge reads the word it writes, so every word is read after each sleep before it is written again. The run fails if a write wordline rises from a sleep edge until the first write of the next wake, or an output stands above 10% of the supply from ISO's rise until the ready edge | ready_ns, wake_errors, retention_errors, sleep_ua, inrush_ma, cold_vddp_mv, sleep_lead_ns |
| read | about 2,400 devices with the bench's flops. CLK pin through a kit clock buffer, clock tree with its left-out loads as capacitance, address latches launched from kit flops, read predecode and row drivers, header and sequencer, the far tile row and far tile column of the array drawn, every read column, and the data registers, WE register and write drivers of bits 12 to 15. Cold wake with a 4.5 ns low phase before the ready edge and 4.5 ns high phases after it, both ports on row 15, a row of ones, on the ready edge with all 32 of its stacks on and WBL of every measured bit rising, the keeper case on each port, reads that flip every output both ways, and at every read edge a flip of the write bitlines of bits 12 to 15 (no row is written), which the measurement checks. The measurement times the ready edge against the running edges and each rising write bitline against the read bitline it couples into | access_ns, wrong_bits, output_hold_ns, ready_access_ns, running_access_ns, ready_ratio, aggressor_lead_ns, late_flips |
| write | about 900 devices. Write registers launched from kit flops, write predecode and row drivers, rows 14 and 15 with whole write columns on two bits, two rows written back to back with opposite data | write_ns, failed_writes, write_hold_ns |
| column | one read column of 16 cells under mismatch, each stack and footer its own instance, the other 15 bits of the read row discharging through the same four footers, the keeper case with the write drivers flipping against it through the extracted write-to-read coupling, a read of a 1, a write of one cell against its pull-up | keeper_margin_mv, trip_ns, write_ns, bounce_mv, trip_mv |
| sleepclk | sequencer, header and clock tree asleep with CLK running at 100 MHz for 155 ns | sleep_ua |
| hnm | one cell's butterfly, DC, 30 mismatch samples at ss_cold | hnm_mv |
| model | command bench (regfile/model_bench.py). Block decks in benches/model/ set the model's parameters at the corner: the clock tree and sequencer through a wake and an idle cycle (clock stage, idle and address energy), the four tiles of rows 14 and 15 with their row drivers and the bitlines held by sources (wordline stage, stack current through the footers), the far column of eight tiles with the read columns and a write column (bitline capacitance, sense trip, output stage, read and write energy), and the sleep model's leakage and wake decks. It then runs the read bench's own deck at the same corner and compares | read_ns and its four stages, read_energy_pj, write_energy_pj, idle_energy_pj, sleep_ua by block, wake_ns, wake_energy_pj, transistor_read_ns, read_error_pct |
| tile_read (signoff/tile.toml) | four extracted tiles along a row and the rest of the column, one read of a 1 with all 32 stacks of the row on | discharge time to the sense trip |

Every output is sampled 4.5 ns after its edge and again at the next rising edge. The sleep bench's measurement fails the run if VDDP has not settled by the end of the first sleep. Every transient bench starts with `uic` from its initial conditions, because the operating point with a preset array took most of the run, and uses KLU. The whole-macro benches also use device bypass, which cut a read deck's run time by 17% with the same number of time points.

The whole-macro benches drive their inputs from kit buffers whose inputs change just after each rising edge, about as late as a kit flop's outputs would. Thirty flops would add 600 devices that switch at every edge to runs that cost about 0.25 s of CPU a time point. The hold race at the inputs is simulated in the read and write benches, which keep the kit flops. In the whole-macro benches SLEEP comes through a copy of the clock's path (100 ohm into a kit clkbuf_8 with the CLK pin's load), so that its lead tracks the clock at every corner, 0.875 to 0.889 ns before the edge that must not see it, just inside its hold of -0.90 ns, which the stimulus and both measurements read from the constraints. Each measurement fails the run if SLEEP ever leads an edge by more. The read bench launches SLEEP from a kit flop. The sleep bench runs its 50 us sleep with a TMAX of 50 ns, because with 500 ns steps a sequencer flop flipped in the sleep.

## Departures from the first plan

| plan | as built | reason |
|---|---|---|
| every wordline, FEN and output driver has ISO as a logic input | ISO gates WCLK and each output NOR, segment 1's state gates RCLK | same logic with 96 fewer gates |
| WE register cleared while ISO is high | WE register loads freely, write clock gated by ISO | a write on the ready edge was lost |
| latches close on an early tap with delay on the inputs | CKLB straight from the pin, slow input inverters | the early tap closed 0.5 ns after the pin and the address raced through at tt |
| SEG1 over 100 um | SEG1 840 um of high-Vt device | the ramp at ss_cold with 39 pF needed about 7 ohm in the header's sizing runs |
| read bench of about 1,500 transistors, write bench of about 800 | about 2,400 and 900 | the read bench keeps every read column, because with stand-ins for 24 of them it drew less than half the VDDP current at a read edge and read 4 to 6% fast, and the write path of its four measured bits, whose write bitlines couple into the read bitlines |
| rows share supply rails | each row of the tile has its own rails | mirroring the second row would flip its read stacks |
| bit cell of 3.2 um by 3.0 um | 3.6 um by 4.7 um | the stacked device bands under the logic rules |
| whole-macro benches launch inputs from kit flops | kit buffers timed to the clock, SLEEP through a copy of the clock's path 0.88 to 0.89 ns before the edge that must not see it | 600 fewer devices in the two longest benches, and SLEEP at its guaranteed hold |
| inputs sampled with a hold time of 0 ns | SLEEP behind five delay cells, with a hold time of -0.90 ns | a flop whose clock leads CLK must not wake or sleep the macro one edge early |
