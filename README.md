# vilgate regfile

vilgate regfile is a 16-word by 16-bit register file hard macro for SKY130, with two read ports (A and B) and one write port, for the integer pipeline of a duty-cycled RISC-V processor at 100 MHz. Its 10T storage cell has two single-ended nfet_01v8_lvt read stacks that end on a footer shared by the row, and the footer is on only while a port reads that row. Every read-bitline leakage path through an unread row therefore has two devices off, and the keeper is sized for the case where the other port discharges its bitlines. Between bursts the periphery sleeps behind a two-segment PMOS header while the array stays on VDD and keeps its contents, and the macro is back at full speed within two clock edges.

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

## Results

Every figure below comes from the clean-clone run of `.ci/run` on commit a4e00e5 (2026-12-22, 8 cores, `signoff run -j 6`). The tile's configuration ended in SIGNOFF PASS and the macro's in SIGNOFF OPEN, because the project's own row on the timing of the write bitlines against the reads stays open after three recorded attempts (below). Every row of the specification is met. Every bench that holds a tile simulates it from its extraction, the sequencer as the stock flow routed it with each net's routed capacitance, and every other block from its schematic. The datasheet (doc/datasheet.md) gives the macro's timing, power and pins as a user guide, with the run behind each figure.

| row | limit | worst figure | where | source | status |
|---|---|---|---|---|---|
| read access, CLK pin to valid data on both ports, 20 fF | at most 4.5 ns (stretch 3.5 ns) | 1.862 ns | ss_cold, -40 C | extracted tile | met, stretch met |
| write complete from write wordline rise | at most 3 ns | 0.336 ns | ss_cold, -40 C | extracted tile | met |
| power, two reads and one write of random data a cycle at 100 MHz | at most 2 mW | 1.104 mW | tt | extracted tile | met |
| function, checkerboard and inverse to every word, both ports every cycle | 0 bit errors | 0 | every corner | extracted tile | met |
| ready after SLEEP falls, from VDDP at 0 V and after sleep | at most 20 ns | 12.14 ns | ss_cold | extracted tile | met |
| read launched on the ready edge | 0 bit errors | 0 | every corner | extracted tile | met |
| retention, every word on both ports after sleep with CLK stopped | 0 bit errors | 0 | every corner | extracted tile | met |
| sleep current, VDDP settled, at ff_hot | at most 10 uA (stretch 2 uA) | 1.731 uA | ff_hot | extracted tile | met, stretch met at ff_hot |
| hold noise margin, mean minus 3 sigma of 30 samples | at least 300 mV | 598.95 mV | ss_cold | schematic | met |
| model read access against the transistors | within 10% | 2.52% | ss_cold | model against extracted tile | met |
| sequencer cocotb bench | 0 failures | 0 | RTL | | met |
| sequencer reset test in Icarus | 0 unknown outputs | 0 | RTL | | met |
| routed sequencer setup slack, slow corner, 5% derate, half cycles of 4.5 ns | at least 0 ns | 0.187 ns | ss_n40C_1v60 | routed | met |
| routed sequencer hold slack, fast corner, 5% derate | at least 0 ns | 0.190 ns | ff_n40C_1v95 | routed | met |
| routed sequencer violations | 0 | 0 | | routed | met |
| routed sequencer hold slack, slow corner, 5% derate | at least 0 ns | 0.506 ns | ss_n40C_1v60 | routed | met |
| write hold, previous WWL at 10% to the next data's first 10% on the bitlines | at least 0.1 ns | 0.254 ns | ff_hot, -40 C | extracted tile | met |
| sleep current with CLK running at 100 MHz, sequencer, header and clock tree | at most 10 uA | 2.540 uA | ff_hot | schematic | met |
| read column keeper margin with the write bitlines flipping against it, mean minus 3 sigma of 30 samples | at least 0 mV | 180.2 mV | fs_hot | schematic | met |
| read column wordline to sense trip, mean plus 3 sigma | at most 0.8 ns | 0.450 ns | fs_hot | schematic | met |
| read column write against the pull-up, mean plus 3 sigma | at most 1.5 ns | 0.161 ns | fs_hot | schematic | met |
| tile: bitline discharge to the sense trip, 16-row column, 32 stacks on | at most 0.8 ns | 0.499 ns | fs_hot | extracted tile | met |
| ready-edge access over the slowest running-edge access of the same read run | at most 1.05 | 1.017 | ss_cold, 100 C | extracted tile | met |
| opposing write bitlines whose 10% point does not lead the read bitline's mid-supply crossing | 0 cases | 22 | every corner | extracted tile | open, out of reach after three attempts |

The last nine rows are the project's own (signoff/regfile.toml and signoff/tile.toml). The tile is DRC-clean in both decks and matches its schematic. Four planted faults are caught: ISO one edge late in the sequencer (cocotb bench), a bit cell whose second write device is wired to Q (the column's write rows), a footer gate left off FEN in the tile's script (LVS), and row footers drawn and entered at 1 um instead of 3 um (the tile's discharge).

The narrow footers also move the model. At fs_hot its stack current falls from 50.6 uA to 16.5 uA, its bitline stage grows from 0.391 ns to 1.151 ns and its read access from 2.092 ns to 2.924 ns, against 2.105 ns and 2.844 ns on the transistors, so the model still agrees within 2.8% (`signoff sim` of the model bench at fs_hot on a copy of commit 701b9ab with the fault's patch applied, before the changes below). The read access row alone would not catch this fault, because 2.844 ns is still within 4.5 ns.

The model at each corner, against the read bench's transistors at the corner's own temperature (model bench, same CI run):

| corner | clock (ns) | wordline (ns) | bitline (ns) | output (ns) | model read (ns) | transistors (ns) | error |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.254 | 0.253 | 0.299 | 0.379 | 1.185 | 1.160 | 2.16% |
| ss_cold, 1.62 V, -40 C | 0.393 | 0.428 | 0.396 | 0.692 | 1.909 | 1.862 | 2.52% |
| ff_hot, 1.98 V, 100 C | 0.196 | 0.187 | 0.237 | 0.249 | 0.869 | 0.873 | 0.45% |
| sf_hot, 1.62 V, 100 C | 0.310 | 0.313 | 0.338 | 0.428 | 1.389 | 1.379 | 0.75% |
| fs_hot, 1.62 V, 100 C | 0.286 | 0.331 | 0.433 | 0.472 | 1.522 | 1.485 | 2.45% |

The clock stage is now the running clock's, because segment 1's state opens the read clock half a cycle before the ready edge, and the two clock paths differ by under 1 ps.

At tt the model gives 5.18 pJ a read of both ports, 1.96 pJ a write, 3.14 pJ an idle cycle and 113.3 pJ a wake, and at ff_hot 6.82, 2.47, 4.09 and 142.6 pJ. `make model-sweep` gives the sleep current over the whole supply and temperature range and the power study (doc/model-sweep.md), and `make pin-timing` the set-up and hold at the pins (doc/pin-timing.md), both run outside CI.

Read access and output hold, in ns, at -40 C and 100 C. The output hold is the time from the CLK pin's rise to the first output leaving its previous level by 10% of the supply, the least over every output and edge.

| corner | access -40 C | access 100 C | output hold -40 C | output hold 100 C |
|---|---|---|---|---|
| tt, 1.8 V | 1.151 | 1.176 | 0.530 | 0.520 |
| ss_cold, 1.62 V | 1.862 | 1.784 | 0.843 | 0.759 |
| ff_hot, 1.98 V | 0.803 | 0.873 | 0.389 | 0.403 |
| sf_hot, 1.62 V | 1.545 | 1.379 | 0.708 | 0.617 |
| fs_hot, 1.62 V | 1.483 | 1.485 | 0.670 | 0.646 |

The read bench wakes the macro from VDDP at 0 V with a 4.5 ns low phase before its ready edge and runs 4.5 ns high phases after it. On the ready edge both ports read a row of ones, so all 32 stacks of the far row are on, and the write of that edge raises WBL on every measured bit. The ready edge now reads as fast as the running edges, within 2% at every corner and temperature end, because the read clock opens with segment 1's state rather than with ISO. ISO still releases the outputs, and it reaches the output NORs before the data of the slowest running read. No bit reads wrong at any corner.

| corner | ready edge -40 C | running edges -40 C | ratio | ready edge 100 C | running edges 100 C | ratio |
|---|---|---|---|---|---|---|
| tt, 1.8 V | 1.139 | 1.151 | 0.989 | 1.176 | 1.174 | 1.001 |
| ss_cold, 1.62 V | 1.840 | 1.862 | 0.988 | 1.784 | 1.753 | 1.017 |
| ff_hot, 1.98 V | 0.798 | 0.803 | 0.994 | 0.873 | 0.866 | 1.008 |
| sf_hot, 1.62 V | 1.512 | 1.545 | 0.979 | 1.370 | 1.379 | 0.994 |
| fs_hot, 1.62 V | 1.480 | 1.483 | 0.998 | 1.482 | 1.485 | 0.998 |

The write bitlines move only after the read bitlines have been sensed, on the ready edge as on every other edge. The data and WE registers hold a new write's data back until the previous write wordline has fallen, which the write hold needs, so every rising write bitline that couples into a discharging read bitline reaches 10% of its swing 0.51 to 1.35 ns after that read bitline has crossed mid-supply (the least lead over the 22 such cases of each run, at ff_hot, -40 C and sf_hot, -40 C). Their coupling therefore bears on the bitlines that must stay high through the high phase, the keeper case, which the column bench runs with the write drivers flipping against it. The project's row that asks every opposing flip to lead its read stays open with three recorded attempts (doc/aggressor-timing.md).

The whole-macro benches at each corner. Only the power at tt and the sleep current at ff_hot are rows of the specification, and the stretch goal of 2 uA is judged at ff_hot alone. Both benches launch SLEEP through a copy of the clock's path (100 ohm into a kit clkbuf_8 with the CLK pin's load) just inside its guaranteed hold of -0.90 ns, which they read from the sequencer's constraints, and each fails a run in which SLEEP leads an edge by more. The lead given is the largest of the run.

| corner | macro errors | power (mW) | wake errors | retention errors | sleep (uA) | ready (ns) | inrush peak (mA) | VDDP at the cold wake (mV) | SLEEP lead, macro and sleep (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0 | 1.104 | 0 | 0 | 0.007 | 11.63 | 48.6 | 11.9 | 0.880, 0.887 |
| ss_cold, 1.62 V, -40 C | 0 | 0.857 | 0 | 0 | 0.002 | 12.14 | 31.0 | 11.0 | 0.881, 0.889 |
| ff_hot, 1.98 V, 100 C | 0 | 1.525 | 0 | 0 | 1.731 | 11.47 | 59.5 | 12.5 | 0.887, 0.889 |
| sf_hot, 1.62 V, 100 C | 0 | 0.900 | 0 | 0 | 0.037 | 11.78 | 34.7 | 9.3 | 0.883, 0.887 |
| fs_hot, 1.62 V, 100 C | 0 | 0.959 | 0 | 0 | 2.085 | 11.79 | 35.3 | 10.0 | 0.875, 0.884 |

The sleep bench also fails a run in which a write wordline rises above 10% of the supply from each sleep edge, or the run's start, until the first write after the wake, or an output stands above 10% from ISO's rise until the ready edge. Every wake's ready edge reads the word that it writes, which returns the word's value from before the sleep, so every word is read after each sleep before it is written again.

The worst sleep current is at fs_hot, where the array leaks more than at ff_hot. doc/architecture.md splits it by where it flows. A clock that keeps running through sleep adds the sleepclk bench's figure, 1.73 to 2.54 uA over the five corners, a lower bound, because that bench takes the kit cells from their schematic netlists.

### What moved in this revision

The review of the repairs (doc/design_review.rst, T1 to T8) changed these figures, each against the clean-clone CI of commit d392444:

| figure | before | now | why |
|---|---|---|---|
| read access, worst | 3.070 ns | 1.862 ns (-39%) | the read clock opens with segment 1's state, so the ready edge no longer waits for ISO, and a running edge now sets the figure (ss_cold, -40 C) |
| output hold, least | 0.390 ns | 0.389 ns | the ready edge's all-ones read and the new write data |
| write time, write hold | 0.336 ns, 0.254 ns | unchanged | the write bench holds no sequencer |
| power at tt | 1.097 mW | 1.104 mW (+0.6%) | the sequencer as routed now, the header's two new inverters and the changed cold wake before the measured window, not split further |
| ready after SLEEP falls, worst | 11.98 ns | 12.14 ns (+1.3%) | SLEEP now falls 0.88 to 0.89 ns before the edge that must not see it at every corner, and READY's flop sits behind the new clock buffer |
| sleep current at ff_hot | 1.731 uA | 1.731 uA | the two inverters of segment 1's state leak picoamps |
| sleep current with CLK running, worst | 2.552 uA | 2.540 uA | no port buffers on the sequencer |
| model error, worst | 2.90% | 2.52% | the clock stage is the running clock's at every corner |
| model clock stage at ss_cold | 1.540 ns | 0.393 ns | as above |
| routed setup, hold fast, hold slow | 0.534, 0.202, 0.285 ns | 0.187, 0.190, 0.506 ns | every half-cycle path timed at 4.5 ns, ISO's flop on the rising gate's output, no port buffers |
| RA and RB set-up, hold | 0.611, -0.056 ns | 0.634, -0.086 ns | rerun on this revision (doc/pin-timing.md) |
| SLEEP set-up rising, hold worst | 3.411, -1.039 ns | 3.175, -0.969 ns | the routed sequencer of this revision |

Four items stand open in signoff/pending, which CI prints: the 32-by-32 file of the specification's later part, CI's budget of 40 minutes and 150 CPU-minutes (below and doc/ci-cost.md), the crossing of passives against transistors, which `signoff` cannot give the extracted tile (a stand-in run by hand with the tile's capacitance scaled moved read access by -1% and +3%, doc/crossings.md, on an earlier revision), and the project's row on the write bitlines' timing against the reads, out of reach after three recorded attempts (doc/aggressor-timing.md).

## Tools

The project needs `signoff`, the project's installed sign-off command (`signoff help`). It runs every bench of signoff/regfile.toml at every corner and holds each figure to the specification, and signoff/tile.toml checks the drawn tile's DRC, LVS and bitline discharge. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, signoff/pending, which CI prints. The rest comes with the machine: ngspice, Yosys, Icarus Verilog, OpenROAD's flow, Magic, netgen and KLayout, and the SKY130 PDK under `$PDK_ROOT`. Python packages (numpy, pytest, cocotb, matplotlib) come from PyPI.

## Use

Two commands do all the set-up on a fresh machine. The first routes the sequencer with the stock flow, draws the tile and runs the whole macro at the typical corner, the macro bench and the sleep bench at once (about 15 and 12 minutes on an 8-core machine, 3.6 GB each, logs in build/macro/tt). It says what it runs, when each bench finishes, and then prints every figure and row. The second runs the tests and every sign-off configuration, as CI does:

```
make
make check
```

`make check` is what `.ci/run` calls, with `-j` sized from the cores and the memory. To work on one bench at one corner, run `signoff sim signoff/regfile.toml read --corner ss_cold` (benches: macro, sleep, read, write, column, hnm, sleepclk, sequencer, sequencer_flow, model, and tile_read in signoff/tile.toml). The model bench, `signoff sim signoff/regfile.toml model --corner tt`, prints the model's parameters and figures beside the read bench's transistors. These targets run outside CI and write their records under doc/:

| target | what it does | record |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges | doc/crossings.md, runs before this revision's changes |
| `make model-sweep` | sleep current from the model over 1.62 to 1.98 V and -40 to 100 C at each process corner, with the transistor points, the footers in figures and the cycle-level power study (about 6 minutes on 8 cores) | doc/model-sweep.md, run on commit a4e00e5 after its clean-clone CI |
| `make pin-timing` | set-up and hold of each input group and of SLEEP at the pins, by bisection (31 CPU-minutes, about 12 minutes with `--jobs 4`, `--benches sleep` for SLEEP alone) | doc/pin-timing.md, from runs on commit 5d35f32, whose only uncommitted change was doc/design_review.rst |
| `make datasheet` | the datasheet's plots from the last CI run's output, or from runs of its own where there is none | doc/read.png, doc/wake.png, doc/sleep_current.png, doc/tile.png, made on commit a4e00e5 from the runs of its clean-clone CI |

## Cost of the benches

The clean-clone run of `.ci/run` on commit a4e00e5 took 24 minutes 13 s of wall time on 8 cores with `signoff run -j 6`, with nothing else on the machine, and 131 CPU-minutes of user time in all (`/usr/bin/time` around `.ci/run`). Its largest run peaked at 3.73 GB. The build and the tests took about 1.5 minutes, the wall time less that of the sign-off runs. This machine ran the same work about 1.7 times as fast as the one that ran the clean clone of commit d392444 (41 minutes 56 s and 224 CPU-minutes for 3% fewer whole-macro iterations), so the budget of 40 minutes and 150 CPU-minutes, met here, stays in signoff/pending (doc/ci-cost.md). Held to 2 cores, the same work would take about 66 minutes on this machine and about 2 hours on the slower one (an estimate: every run's CPU time over two, plus the build and the tests).

`.ci/run` sizes `-j` from the cores and from the memory, 3.4 GB a job with 2.5 GB kept for the rest, which gave six jobs on this machine's 23.6 GB, where six whole-macro runs of 3.6 GB fit at once. The configuration lists the two whole-macro benches first, so that their ten runs start before the short benches.

Each figure below is from the same run: the run time that ngspice reported for its own process (one thread), with five or six runs on the machine at once, the accepted time points a run, and the largest program size that a run of the bench reported. The write, column, sleepclk, hnm and tile_read decks print no program size, and their peaks are the largest resident size of one `signoff sim` of the bench at tt, on commit cbd55e6, under `/usr/bin/time`, before this revision added four transistors to the header. Devices are the transistor instances of a run's deck and cells, each m-multiplied instance counted once, and capacitors besides. The model's time is the CPU time that its bench reports for its decks.

| bench | devices | runs in CI | time a run | time points a run | CPU minutes in all | peak memory |
|---|---|---|---|---|---|---|
| macro | 5,213 transistors, about 17,570 capacitors | 5 corners | 10.8 min | 4,361 | 53.8 | 3.6 GB |
| sleep | 5,213 transistors, about 17,570 capacitors | 5 corners | 8.7 min | 4,076 | 43.3 | 3.6 GB |
| read | 2,521 transistors, about 6,290 capacitors | 5 corners x 2 temperatures | 61 s | 753 | 10.1 | 1.8 GB |
| model | block decks, then the read bench's deck | 5 corners | 91 s | | 7.6 | 1.8 GB |
| column | 431 transistors | 30 samples at fs_hot, ss_cold, sf_hot and ff_hot, and 60 more for the planted fault | 3.3 s | 548 | 6.6 and 2.8 | 0.32 GB |
| write | 899 transistors, 623 capacitors | 5 corners x 2 temperatures | 11 s | 651 | 1.8 | 0.66 GB |
| sleepclk | 455 transistors | 5 corners | 13 s | 3,373 | 1.1 | 0.31 GB |
| hnm | 10 transistors | 30 samples at ss_cold | 0.3 s | DC | 0.2 | at most 0.1 GB |
| tile_read (signoff/tile.toml) | 1,180 transistors, 5,963 capacitors | 5 corners, and 5 more for the planted fault | 9.5 s | 259 | 0.8 and 0.8 | 0.82 GB |
| sequencer, sequencer_flow | 29 kit cells, 394 transistors | once, timing the build's routed result | 3 s and 6 s | | 0.2 | 0.2 GB |

The whole-macro benches spend their time evaluating devices, about 6 Newton iterations a time point and 85 to 110 time points a cycle, which is 12 to 14 s of CPU a simulated cycle on this machine and 21 to 24 s on the slower one. The macro bench runs 49 cycles, and the sleep bench 26 cycles and 51 us of sleep. Set-up takes under a minute for each.

## Drawn tile

The tile of 2 rows by 4 bits with its two row footers is drawn by `layout/tile.tcl` in Magic under the kit's logic rules (`make layout`). It is 17.2 um by 9.4 um (162.8 um2), so the bit cell is 3.6 um by 4.7 um (16.9 um2), against the first estimate of 3.2 um by 3.0 um. Every read stack is drawn alike, in one orientation. The array of 8 by 4 tiles is about 69 um by 75 um. Every bench simulates the tile from its extraction, and the figures above are marked as coming from the extracted tile where a tile is in the bench.

![The drawn tile](doc/tile.png)

## Ports

| port | direction | supply | function |
|---|---|---|---|
| CLK | in | VDDP, VDD | clock, 100 MHz, duty cycle 45% to 55%, may stop at either level in sleep or keep running |
| RA[3:0], RB[3:0] | in | VDDP | read addresses, sampled at the rising edge |
| WA[3:0], WE, D[15:0] | in | VDDP | write address, enable and data, sampled at the rising edge |
| QA[15:0], QB[15:0] | out | VDDP | read data, valid at most 4.5 ns after CLK rises and held until the next rise, low in sleep |
| SLEEP | in | VDD | sleep request, synchronous to CLK, with a set-up of 3.175 ns to the rising edge that puts the macro to sleep and a hold of -0.90 ns; a falling SLEEP may come up to 3.5 ns after CLK rises, the window that the sequencer's constraints time |
| RST_N | in | VDD | asynchronous reset of the sequencer, which leaves the macro asleep |
| READY | out | VDD | high while accesses are accepted |
| VDD, VSS | supply | | 1.62 to 1.98 V; VDD is the net VPWR in the netlists |

A read returns the word as it was before the write of the same cycle. A write happens in the low phase of its cycle, and a cycle with WE low writes nothing. After SLEEP falls, segment 1 of the header turns on at the next falling edge, and the next rising edge (the ready edge) turns segment 2 on, drops ISO and raises READY. Reads and writes may be launched on the ready edge. The rising edge that sees SLEEP high drops READY and turns both segments off, and no access may be launched on it. An output that holds a 1 dips toward 0 just after each rising edge, so sample the outputs no earlier than the access time and no later than the next rising edge plus the output hold time given above.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | leaf blocks, one SPICE subcircuit a file, each size with its reason |
| layout/ | the tile's Magic script |
| netlist/ | the levels above: array, array with only its far corner drawn, core, macro, and the reduced cores of the read and write benches |
| benches/ | ngspice decks, the bench harnesses, stimulus generated by `regfile/stimulus.py`, and the model's block decks (benches/model/) |
| regfile/ | stimulus generator, the benches' measurements, the behavioural model and its bench, the sweeps and the datasheet's plots (Python) |
| rtl/, flow/, mk/ | sequencer RTL, its stock OpenROAD flow with its constraints and the writer of the routed netlist that every bench simulates |
| tests/ | pytest tests of the measurements, the sequencer's cocotb bench and reset test, planted faults |
| signoff/ | configurations, locked limits, pending list, and in signoff/sweep/ the configurations of the sweeps outside CI |
| crossings/ | corners at the crossings of the specification's ranges |
| doc/ | datasheet and its plots, architecture as built, design review, design failures, crossings, model sweep, pin timing, CI cost |
