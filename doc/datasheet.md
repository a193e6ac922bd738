# vilgate regfile datasheet

vilgate regfile is a 16-word by 16-bit register file hard macro for SKY130 with two read ports (A and B) and one write port. It is made for the integer pipeline of a duty-cycled RISC-V processor at 100 MHz. The storage cell is a 10T cell with two single-ended read stacks, and the read stacks of a row end on a footer that is on only while a port reads that row. Between bursts you can put the periphery to sleep behind its two-segment header. The array stays on VDD and keeps every word, and the macro accepts accesses again on the second clock edge after you release SLEEP.

Every transistor figure on this page comes from the clean-clone CI run of commit a4e00e5 (`.ci/run`, 2026-12-22, the tile's configuration SIGNOFF PASS and the macro's SIGNOFF OPEN on one row of the project's own, every row of the specification met), and so does every model figure, unless another run is named. Figures marked "model" come from the behavioural model (regfile/model.py and regfile/sleep_model.py), whose parameters come from block simulations at the same corner. "Extracted tile" means a transistor bench in which every tile is simulated from its layout extraction, the sequencer as the stock flow routed it, and every other block from its schematic, and "schematic" means a transistor bench with no drawn block. The periphery is not drawn yet.

## Block diagram

```
 SLEEP, RST_N ──► sequencer (VDD, routed, SLEEP delay, gated clock) ──► SEG1_N, SEG2_N ──► header ──► VDDP (26.8 pF decoupling)
                                                                   │                      └─► SEG1_ON, SEG1_OFF (read clock, read holders)
                                                                   └─► ISO (write clock, outputs), READY
 CLK ──► clock tree (VDDP) ──┬─► read address latches ─► predecode A, B ─► clocked NAND drivers ─► RWLA, RWLB, FEN
                             ├─► write registers ─► predecode W (with WE) ─► clocked NAND drivers ─► WWL
                             │                   └─► write drivers ─► WBL, WBLB
                             └─► precharge, output latches
 array of 8 x 4 drawn tiles, 16 x 16 10T cells (VDD) ──► RBLA, RBLB ──► keeper, skewed sense ──► output latch ──► gated driver ──► QA, QB
```

## Pins

| pin | direction | supply | function |
|---|---|---|---|
| CLK | in | VDDP, VDD | clock, 100 MHz, duty cycle 45% to 55%, may stop at either level in sleep or keep running |
| RA[3:0], RB[3:0] | in | VDDP | read addresses of ports A and B, sampled at the rising edge |
| WA[3:0], WE, D[15:0] | in | VDDP | write address, write enable and data, sampled at the rising edge |
| QA[15:0], QB[15:0] | out | VDDP | read data, valid at most 4.5 ns after CLK rises, low while asleep |
| SLEEP | in | VDD | sleep request, synchronous to CLK |
| RST_N | in | VDD | asynchronous reset of the sequencer, which leaves the macro asleep |
| READY | out | VDD | high while accesses are accepted |
| VDD, VSS | supply | | 1.62 V to 1.98 V, -40 C to 100 C |

SLEEP is synchronous to CLK. Inside the macro it passes five kit delay buffers before the sequencer's rising-edge clock gate and flops, so a flop on CLK may launch it, and so may a flop whose clock leads CLK by up to 0.90 ns. Its set-up and hold are given under Timing. Each output, READY included, is specified into 20 fF.

## Operation

### Access

Every input is sampled at the rising edge of CLK. Each port reads its word in the high phase, and QA and QB are valid at most 4.5 ns after the edge and held until just after the next rising edge. A write uses the whole cycle: the write drivers put the data on the write bitlines from the rising edge, and the write wordline rises in the low phase. A cycle with WE low writes nothing, whatever WA holds. A read of the word that is written in the same cycle returns the old word, so your pipeline must bypass it.

An output that holds a 1 dips toward 0 just after each rising edge, while its latch is open onto a precharged bitline. Sample the outputs no earlier than the access time after the edge and no later than the output hold time after the next rising edge.

### Sleep

Raise SLEEP before a rising edge and keep it high while the macro sleeps. That edge drops READY, raises ISO and turns both header segments off. Every wordline, footer enable and output driver is then held low in logic, QA and QB go low, and VDDP decays slowly through the periphery's leakage. Do not launch an access on the edge that sees SLEEP high. From that edge on, CLK may stop at either level or keep running. The sequencer gates its own clock while asleep, which limits what a running clock adds (see Power).

### Wake

Drop SLEEP after a rising edge and no later than 3.5 ns after it, the window that the sequencer's timing constraints check with a 4.5 ns high phase. The sequencer turns segment 1 on at that falling edge, and segment 1 brings VDDP up within the low phase. At the next rising edge (the ready edge) it turns segment 2 on, drops ISO and raises READY. You may launch a read and a write on the ready edge. The read clock opens as soon as segment 1 is on, so the read launched on the ready edge runs as fast as any later read. ISO releases the outputs and the write clock at the ready edge, and the first write wordline rises only in the low phase after it. The wake therefore takes from about half a cycle to a little over one cycle from SLEEP falling.

RST_N low puts the sequencer in its sleep state at once. Hold SLEEP high while you release RST_N, as every bench does, and then wake the macro as above.

## Timing

All times are at the CLK pin's 50% crossing, at 100 MHz.

| parameter | value | corner | source and run |
|---|---|---|---|
| read access, CLK rise to valid data on both ports, 20 fF | at most 1.862 ns | ss_cold, -40 C | extracted tile, read bench |
| output hold, CLK rise to the first output moving by 10% of the supply | at least 0.389 ns | ff_hot, -40 C | extracted tile, read bench |
| write complete from the write wordline's rise | at most 0.336 ns | ss_cold, -40 C | extracted tile, write bench |
| previous write wordline falling to the next data on the bitlines | at least 0.254 ns | ff_hot, -40 C | extracted tile, write bench |
| CLK high and low times | at least 4.5 ns each (45% to 55% duty cycle) | every corner | the macro bench runs a 4.5 ns high phase, the sleep bench a 4.5 ns low phase, and the read bench a 4.5 ns low phase before its ready edge and 4.5 ns high phases after it |
| wake, SLEEP falling to READY, VDDP from 0 V and after sleep, SLEEP falling 0.88 to 0.89 ns before a rising edge | at most 12.14 ns | ss_cold | extracted tile, sleep bench |
| segment 1 ramp, falling edge to VDDP at 95% | 2.39 ns to 4.01 ns (at most 4.5 ns) | ff_hot to ss_cold | model, doc/model-sweep.md |

Set-up and hold at the pins, between 50% crossings, from `make pin-timing` (doc/pin-timing.md, runs on commit 5d35f32, whose only uncommitted change was a document). Set-up is the worst of ss_cold, sf_hot and tt, and hold the worst of ff_hot at both temperature ends and tt. A negative hold time means that the input may change that long before the edge.

| input | set-up | corner | hold | corner |
|---|---|---|---|---|
| RA, RB | 0.634 ns | ss_cold, -40 C | -0.086 ns | ff_hot, -40 C |
| WA | 0.485 ns | ss_cold, -40 C | -0.057 ns | ff_hot, -40 C |
| D | 0.488 ns | ss_cold, -40 C | -0.038 ns | ff_hot, -40 C |
| WE | 0.485 ns | ss_cold, -40 C | -0.040 ns | ff_hot, -40 C |

These searches moved address bit 0 of each port and data bits 12 to 15, and no mismatch was simulated. The figures hold for the drive of doc/pin-timing.md, a kit clkbuf_8 on CLK beside 54 fF of flop clock pins and a kit buf_1 on each input. With sharper edges at the pins the write inputs need more set-up than the table gives, and a write address that changed somewhat more than this set-up before the edge has been written to the wrong word at ss_cold, -40 C.

SLEEP's set-up and hold come from the same target's searches on the routed sequencer (doc/pin-timing.md, the same runs). A rising SLEEP is timed against the rising edge that puts the macro to sleep. A falling SLEEP goes straight to the falling-edge clock gate that turns segment 1 on, so its set-up is timed against CLK falling, and its hold against the rising edge before it, which must still see SLEEP high.

| SLEEP | set-up | corner | hold | corner |
|---|---|---|---|---|
| rising | 3.175 ns before CLK rises | ss_cold, -40 C | -1.155 ns | ff_hot, -40 C |
| falling | 0.067 ns before CLK falls | ss_cold, -40 C | -0.969 ns | ff_hot, -40 C |

The hold that you can rely on for both edges is -0.90 ns, the minimum input delay that the sequencer's flow constraints give SLEEP, so SLEEP may change as early as 0.90 ns before the rising edge that must not see it. A falling SLEEP may come as late as 3.5 ns after CLK rises, SLEEP's maximum input delay in the constraints, which the flow times at the slow corner with a 4.5 ns high phase. In simulation a fall 4.433 ns after CLK rises still wakes the macro at that falling edge, but only the constrained window is guaranteed. The sleep and macro benches launch SLEEP through a copy of the clock's path 0.875 to 0.889 ns before the edge that must not see it, at every corner.

Read access and output hold at each corner, in ns (extracted tile, read bench):

| corner | access, -40 C | access, 100 C | output hold, -40 C | output hold, 100 C |
|---|---|---|---|---|
| tt, 1.8 V | 1.151 | 1.176 | 0.530 | 0.520 |
| ss_cold, 1.62 V | 1.862 | 1.784 | 0.843 | 0.759 |
| ff_hot, 1.98 V | 0.803 | 0.873 | 0.389 | 0.403 |
| sf_hot, 1.62 V | 1.545 | 1.379 | 0.708 | 0.617 |
| fs_hot, 1.62 V | 1.483 | 1.485 | 0.670 | 0.646 |

The read launched on the ready edge is as fast as the later reads, within 2% at every corner and temperature end (0.979 to 1.017 times the slowest running edge), because the read clock opens with segment 1's state, half a cycle before the ready edge. The read bench wakes the macro from VDDP at 0 V, and on its ready edge both ports read a row of ones, so all 32 stacks of the far row are on.

A write's bitlines move only after the same edge's reads have been sensed, on the ready edge as on every other. The data and WE registers hold a new write's data back until the previous write wordline has fallen, so a rising write bitline reaches 10% of its swing 0.51 ns or more after the read bitline that it couples into has crossed mid-supply (read bench). Their coupling bears on the bitlines that must stay high through the high phase, the keeper case, which the column bench runs with the write drivers flipping against it.

## Power and energy

The energies are the model's at each corner (model bench), and the power at tt is also measured on the whole macro.

| corner | read, both ports (pJ) | write (pJ) | idle cycle (pJ) | two reads and a write a cycle (mW) | whole macro (mW) |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 5.18 | 1.96 | 3.14 | 1.028 | 1.104 |
| ss_cold, 1.62 V, -40 C | 3.94 | 1.50 | 2.58 | 0.801 | 0.857 |
| ff_hot, 1.98 V, 100 C | 6.82 | 2.47 | 4.09 | 1.337 | 1.525 |
| sf_hot, 1.62 V, 100 C | 4.09 | 1.52 | 2.56 | 0.818 | 0.900 |
| fs_hot, 1.62 V, 100 C | 4.29 | 1.75 | 2.65 | 0.869 | 0.959 |

The read energy covers both ports reading random addresses, with the clock's share of the cycle counted in the idle cycle. The last column is the macro bench's measured power over its ten random cycles (extracted tile).

At tt the model gives 7% less than the whole macro, because it leaves out the write address registers and predecode and the leakage of the array and the periphery while awake.

Sleep current with CLK stopped and VDDP settled, from the whole-macro sleep bench (extracted tile) and from the model:

| corner | sleep current | model |
|---|---|---|
| tt, 1.8 V, 27 C | 0.007 uA | 0.004 uA |
| ss_cold, 1.62 V, -40 C | 0.002 uA | 0.0002 uA |
| ff_hot, 1.98 V, 100 C | 1.731 uA | 1.758 uA |
| sf_hot, 1.62 V, 100 C | 0.037 uA | 0.034 uA |
| fs_hot, 1.62 V, 100 C | 2.085 uA | 2.077 uA |

At the cold corners the transistor figure is mostly ngspice's gmin of 1e-12 S across every reverse-biased junction, which the model's decks leave out (doc/model-sweep.md).

The limit of 10 uA and the stretch goal of 2 uA are specified at ff_hot, 1.98 V and 100 C. fs_hot draws more, because the array leaks more there, and so the stretch goal holds at its own corner only. The array carries about 97% of the sleep current. A clock that keeps running through sleep adds the sequencer's and the clock tree's share, 1.73 uA to 2.54 uA over the five corners (sleepclk bench, schematic). The bench takes the kit cells from their schematic netlists, which leave out their internal wiring, so the drawn cells draw more and this share is a lower bound.

The plot gives the model's sleep current at 1.98 V against temperature for each process corner, with the whole macro's figures at 100 C (`make model-sweep` on commit a4e00e5, after its clean-clone CI).

![Sleep current against temperature](sleep_current.png)

The model's sleep current over the whole range of supply and temperature at each process corner is in doc/model-sweep.md (`make model-sweep`), with the transistor points beside it. At 1.98 V and 100 C it lies within 4.3% of the whole macro at ff, fs and sf and within 10.0% at ss, against transistor runs of earlier commits named there.

A wake costs 88.4 pJ (ss_cold) to 142.6 pJ (ff_hot) in the model. This is an upper bound, because the model charges VDDP's load with a 12 pF estimate of the periphery and draws 37% more charge than the whole macro did up to the ready edge (ff_hot). Sleeping saves energy once the macro would otherwise idle for more than about 360 ns (361 ns at tt, 352 ns at ff_hot, from the power study of `make model-sweep` on commit a4e00e5).

## Area

The drawn tile of 2 rows by 4 bits with its two row footers measures 17.2 um by 9.4 um (162.8 um2), so a bit cell takes 3.6 um by 4.7 um. The array of 8 by 4 tiles is 68.8 um by 75.2 um (5,170 um2). The periphery is not drawn yet, so the macro's outline is not known.

![The drawn tile](tile.png)

## Every row of the specification

Every figure in this table comes from the clean-clone CI run of commit a4e00e5 (`.ci/run`, 2026-12-22), except where the run is named. "Worst" is the worst over the corners and temperatures that the row runs at.

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| read access, CLK pin to valid data on both ports, 20 fF, far tile extracted | at most 4.5 ns | 1.862 ns | ss_cold, -40 C | extracted tile |
| read access, stretch | at most 3.5 ns | 1.862 ns, met | ss_cold, -40 C | extracted tile |
| write complete from wordline rise | at most 3 ns | 0.336 ns | ss_cold, -40 C | extracted tile |
| power, two reads and one write of random data a cycle, 100 MHz | at most 2 mW | 1.104 mW | tt | extracted tile |
| function at typical, checkerboard and inverse, both ports every cycle | 0 bit errors | 0 | tt | extracted tile |
| function at every corner | 0 bit errors | 0 | every corner | extracted tile |
| ready after SLEEP falls, from VDDP at 0 V and after sleep | at most 20 ns | 12.14 ns | ss_cold | extracted tile |
| read launched on the ready edge | 0 bit errors | 0 | every corner | extracted tile |
| retention after 1 us of sleep with CLK stopped (and after 50 us) | 0 bit errors | 0 | every corner | extracted tile |
| whole-macro sleep current, 1.98 V, fast, 100 C | at most 10 uA | 1.731 uA | ff_hot | extracted tile |
| sleep current, stretch | at most 2 uA | 1.731 uA, met | ff_hot | extracted tile |
| hold noise margin, mean minus 3 sigma of 30 samples | at least 300 mV | 598.95 mV | ss_cold | schematic |
| model read access against the transistors | within 10% | 2.52% | ss_cold | model against extracted tile |
| sequencer cocotb bench | 0 failures | 0 | RTL | RTL |
| sequencer reset test in Icarus | 0 unknown outputs | 0 | RTL | RTL |
| routed sequencer setup slack, 5% derate, half cycles of 4.5 ns | at least 0 ns | 0.187 ns | slow Liberty corner | routed |
| routed sequencer hold slack, 5% derate | at least 0 ns | 0.190 ns | fast Liberty corner | routed |
| routed sequencer violations | 0 | 0 | | routed |
| 32-word by 32-bit file with four read ports | announced | not built | | |

The model's read error at each corner is 2.16% (tt), 2.52% (ss_cold), 0.45% (ff_hot), 0.75% (sf_hot) and 2.45% (fs_hot).

The project holds itself to these rows as well:

| row | limit | worst figure | where | source |
|---|---|---|---|---|
| write hold, previous write wordline at 10% to the next data's first 10% on its bitlines | at least 0.1 ns | 0.254 ns | ff_hot, -40 C | extracted tile |
| routed sequencer hold slack at the slow Liberty corner, 5% derate | at least 0 ns | 0.506 ns | slow Liberty corner | routed |
| sleep current with CLK running at 100 MHz | at most 10 uA | 2.540 uA | ff_hot | schematic |
| read column keeper margin with the write bitlines flipping against it, mean minus 3 sigma of 30 samples | at least 0 mV | 180.2 mV | fs_hot | schematic |
| read column wordline to sense trip, mean plus 3 sigma | at most 0.8 ns | 0.450 ns | fs_hot | schematic |
| read column write against its pull-up, mean plus 3 sigma | at most 1.5 ns | 0.161 ns | fs_hot | schematic |
| tile: bitline discharge to the sense trip, 16-row column, 32 stacks on | at most 0.8 ns | 0.499 ns | fs_hot | extracted tile |
| ready-edge access over the slowest running-edge access of the same read run | at most 1.05 | 1.017 | ss_cold, 100 C | extracted tile |
| opposing write bitlines whose 10% point does not lead the read bitline's mid-supply crossing | 0 cases | 22 cases, open | every corner | extracted tile |

Four items are open and stand in signoff/pending: the 32-by-32 file, CI's budget of 40 minutes and 150 CPU-minutes (doc/ci-cost.md), the crossing of passives against transistors on the extracted tile, which `signoff` cannot give it (doc/crossings.md has a stand-in run by hand), and the project's row on the write bitlines' timing against the reads, out of reach after three recorded attempts (doc/aggressor-timing.md).

## Waveforms

The slowest read of the read bench, at its worst corner (CLK at the pin, the read wordline, the read bitline and the output):

![Read at the worst corner](read.png)

The cold wake at ss_cold, from VDDP at 0 V, with a 4.5 ns low phase:

![Cold wake](wake.png)

The plots are made by `make datasheet` (regfile/datasheet.py) from the output of the runs named above.
