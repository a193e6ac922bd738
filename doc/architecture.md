# Architecture as built

The macro is a 16-word by 16-bit register file with two read ports (A and B) and one write port on SKY130, for a 100 MHz pipeline. The array of 10T cells stays on VDD (the net VPWR in the netlists). The periphery runs from VDDP behind a two-segment PMOS header. A sequencer on VDD, synthesised to sky130_fd_sc_hd cells, drives the header's segment enables, the isolation signal ISO and READY. This page describes the design as it is built and names where it departs from the first plan.

## Timing of one cycle

Every input is sampled at the rising edge of CLK. The read addresses pass through latches that are transparent while CLK is low. The write address, WE and data go into rising-edge registers. The latch and register clocks are CKLB, an `inv_8` straight from the CLK pin, and CKL, one stage later. Every latch and register input first passes a slow inverter (0.8 um gates), which holds the sampled value past the closing clock. This gives a hold time of 0 ns at the pin against a kit flop on the same clock.

While CLK is high, RCLK (CLK AND NOT ISO, a NAND2 and an `inv_8` from the pin) enables the row NAND3 of each read port. The selected read wordlines rise, and FEN, the NAND of the two ports' active-low row selects, turns on the footers of every row that either port reads. The read bitlines discharge through the selected stacks, a skewed inverter senses each one, and the output latches are transparent. QA and QB are NOR(latch, ISO) drivers into 20 fF.

While CLK is low, WCLK (NOT CLK AND NOT ISO) enables the write row NAND3, whose other inputs are the predecoded write address, and the low address pair's predecode includes the registered WE. A cycle with WE low therefore raises no write wordline. The registers' outputs pass two slow inverters (0.8 um gates), so the new write data and address reach the drivers and predecode only after the previous write wordline has fallen at the rising edge.

The output latches close on OCLK, two stages from the pin. The precharge clock is NOR(CLK, OCLK) through an inverter. It turns precharge off straight from the rising edge, ahead of the read wordlines, and turns it on only after OCLK has closed the output latches.

## Cell and array

| device | type | size (W/L um) | reason |
|---|---|---|---|
| pull-ups | pfet_01v8 | 0.42/0.15 | weak, so the write pair wins at sf_hot |
| pull-downs | nfet_01v8 | 0.42/0.15 | hold margin |
| write pair | nfet_01v8 | 0.55/0.15 | on WWL, to WBL and WBLB |
| read stacks | nfet_01v8_lvt | 0.5/0.15 | access device on RWLA or RWLB at the bitline, data device on Q, ending on the row's VGND |

The drawn unit is a tile of 2 rows by 4 bits with one 3 um nfet_01v8 footer a row. The array is 8 by 4 tiles, so each row has four footers in parallel. A stored 1 (Q high) discharges the read bitline. In a row that neither port reads, FEN is low, so every path from a read bitline to VSS has both its access device and its footer off. While the other port discharges its bitlines, an unread row's VGND can sink toward them through that port's off access devices, so the read bench's keeper case has the other port discharging.

## Isolation and sleep

ISO from the sequencer is buffered in the header block on VDD (ISO and ISON). ISO gates RCLK and WCLK, so every read wordline, FEN and write wordline is held low in logic while ISO is high, and it is the second input of every output NOR. A small NMOS holder on VDD's ISO keeps each wordline, FEN and output low while VDDP is down. The WE register is not cleared by ISO. It loads at every rising edge, the ready edge included, and the write wordline clock is held off until ISO falls. ISO falls after CLK has risen at the ready edge, so the write clock is off when the gate opens, and a write launched on the ready edge takes place in the low phase that follows.

RST_N, an asynchronous active-low reset on VDD, puts the sequencer in the sleep state (both segments off, ISO high, READY low). The sequencer turns segment 1 on at the first falling edge that sees SLEEP low. The next rising edge turns segment 2 on, drops ISO and raises READY. The rising edge that sees SLEEP high drops READY, raises ISO and turns both segments off, so CLK may stop at either level after it.

| header part | device | size |
|---|---|---|
| segment 1 | pfet_01v8_hvt | 120 x 7/0.15 um, gate slewed by a weak driver on VDD |
| segment 2 | pfet_01v8_hvt | 80 x 7/0.15 um |
| decoupling | nfet_01v8 MOS capacitor | 160 x 5/4 um, 26.8 pF |

The header was sized with scratch benches of its own, which are not committed (an ideal capacitor and current source stood in for the periphery there). In those runs high-Vt segments leaked about 20 pA/um at ff_hot against 90 nA/um for the standard device, and segment 1 brought VDDP from 0 V to 95% in 3.37 ns at ss_cold, measured from SEG1_N, with its own 26.8 pF of decoupling, 12 pF of periphery and 5 mA of short-circuit current on VDDP.

## Benches

| bench | circuit | figures |
|---|---|---|
| read | whole periphery, sequencer and header, with an array whose far tile row (rows 14 and 15) and far tile column (bits 12 to 15) are drawn and whose other cells are their capacitance. Cold wake, then both ports on row 15 with every bit discharging, the keeper case on each port (a 0 on row 14 under every other row at 1, the other port discharging on row 15), and reads that flip every output both ways | access_ns, wrong_bits |
| write | same circuit, three writes of opposite data to all 16 bits of row 15 | write_ns, failed_writes |
| macro | whole macro, 5,400 devices with the bench's flops. Cold wake from VDDP at 0 V with the WE register and output latches tipped high, a read and a write on the ready edge, checkerboard and inverse to every word with both ports read every cycle, two cycles with WE low on words whose data differ from the bitlines, ten cycles of seeded random traffic, sleep with CLK stopped high, a wake with a read and a write on the ready edge, sleep with CLK stopped low, a third wake with a read and a write, every word on both ports | errors, power_mw, ready_ns, wake_errors, retention_errors, sleep_ua, inrush_ma |
| hnm | one cell's butterfly, DC, 30 mismatch samples at ss_cold | hnm_mv |

Every output is sampled 4.5 ns after its edge and again at the next rising edge. The macro bench's first sleep stops CLK high for 50 us, and the measurement fails the run if VDDP has not settled by its end, and its second stops CLK low for 1 us. The read on the ready edge flips every output, so access_ns includes its later RCLK.

The output latches open two stages after each rising edge while the bitlines are still precharged, so an output that holds a 1 dips toward 0 and recovers in every cycle. The outputs hold their previous value for about that delay after CLK rises. The power figure includes these transitions. Every bench starts with `uic` from its initial conditions, because the operating point with a preset array took most of the run, and uses KLU.

## Departures from the first plan

| plan | as built | reason |
|---|---|---|
| every wordline, FEN and output driver has ISO as a logic input | ISO gates RCLK and WCLK, and each output NOR | same logic with 96 fewer gates |
| WE register cleared while ISO is high | WE register loads freely, write clock gated by ISO | a write on the ready edge was lost |
| latches close on an early tap with delay on the inputs | CKLB straight from the pin, slow input inverters | the early tap closed 0.5 ns after the pin and the address raced through at tt |
| SEG1 over 100 um | SEG1 840 um of high-Vt device | the ramp at ss_cold with 39 pF needed about 7 ohm in the header's sizing runs |
| read bench of about 1,500 transistors, write bench of about 800 | about 3,000 each, with the whole periphery | one harness serves all three transient benches |
