# vilgate regfile

vilgate regfile is a 16-word by 16-bit register file hard macro for SKY130, with two read ports (A and B) and one write port, for the integer pipeline of a duty-cycled RISC-V processor at 100 MHz. Its 10T storage cell has two single-ended nfet_01v8_lvt read stacks that end on a footer shared by the row, and the footer is on only while a port reads that row. Every read-bitline leakage path through an unread row therefore has two devices off, and the keeper is sized for the case where the other port discharges its bitlines. Between bursts the periphery sleeps behind a two-segment PMOS header while the array stays on VDD and keeps its contents, and the macro is back at full speed within two clock edges.

```
 SLEEP, RST_N ──► sequencer (VDD, gated clock) ──► SEG1_N, SEG2_N ──► header ──► VDDP (26.8 pF decoupling)
                                               └─► ISO, READY
 CLK ──► clock tree (VDDP) ──┬─► read address latches ─► predecode A, B ─► clocked NAND drivers ─► RWLA, RWLB, FEN
                             ├─► write registers ─► predecode W (with WE) ─► clocked NAND drivers ─► WWL
                             │                   └─► write drivers ─► WBL, WBLB
                             └─► precharge, output latches
 array of 8 x 4 drawn tiles, 16 x 16 10T cells (VDD) ──► RBLA, RBLB ──► keeper, skewed sense ──► output latch ──► gated driver ──► QA, QB
```

## Results

Every figure below comes from the clean-clone run of `.ci/run` on commit e89c8ee (2026-12-21, 8 cores, `signoff run -j 6`), where both configurations ended in SIGNOFF PASS. Every bench that holds a tile simulates it from its extraction, and every other block from its schematic. The datasheet (doc/datasheet.md) gives the macro's timing, power and pins as a user guide, with the run behind each figure.

| row | limit | worst figure | where | source | status |
|---|---|---|---|---|---|
| read access, CLK pin to valid data on both ports, 20 fF | at most 4.5 ns (stretch 3.5 ns) | 2.545 ns | ss_cold, -40 C | extracted tile | met, stretch met |
| write complete from write wordline rise | at most 3 ns | 0.336 ns | ss_cold, -40 C | extracted tile | met |
| power, two reads and one write of random data a cycle at 100 MHz | at most 2 mW | 1.064 mW | tt | extracted tile | met |
| function, checkerboard and inverse to every word, both ports every cycle | 0 bit errors | 0 | every corner | extracted tile | met |
| ready after SLEEP falls, from VDDP at 0 V and after sleep | at most 20 ns | 10.16 ns | ss_cold | extracted tile | met |
| read launched on the ready edge | 0 bit errors | 0 | every corner | extracted tile | met |
| retention, every word on both ports after sleep with CLK stopped | 0 bit errors | 0 | every corner | extracted tile | met |
| sleep current, VDDP settled, at ff_hot | at most 10 uA (stretch 2 uA) | 1.726 uA | ff_hot | extracted tile | met, stretch met at ff_hot |
| hold noise margin, mean minus 3 sigma of 30 samples | at least 300 mV | 598.95 mV | ss_cold | schematic | met |
| model read access against the transistors | within 10% | 2.92% | ss_cold | model against extracted tile | met |
| sequencer cocotb bench | 0 failures | 0 | RTL | | met |
| sequencer reset test in Icarus | 0 unknown outputs | 0 | RTL | | met |
| routed sequencer setup slack, slow corner, 5% derate | at least 0 ns | 0.192 ns | ss_n40C_1v60 | routed | met |
| routed sequencer hold slack, fast corner, 5% derate | at least 0 ns | 0.323 ns | ff_n40C_1v95 | routed | met |
| routed sequencer violations | 0 | 0 | | routed | met |
| write hold, previous WWL at 10% to the next data's first 10% on the bitlines | at least 0.1 ns | 0.254 ns | ff_hot, -40 C | extracted tile | met |
| sleep current with CLK running at 100 MHz, sequencer, header and clock tree | at most 10 uA | 2.556 uA | ff_hot | schematic | met |
| read column keeper margin, mean minus 3 sigma of 30 samples | at least 0 mV | 395.1 mV | fs_hot | schematic | met |
| read column wordline to sense trip, mean plus 3 sigma | at most 0.8 ns | 0.431 ns | fs_hot | schematic | met |
| read column write against the pull-up, mean plus 3 sigma | at most 1.5 ns | 0.160 ns | fs_hot | schematic | met |
| tile: bitline discharge to the sense trip, 16-row column, 32 stacks on | at most 0.8 ns | 0.472 ns | fs_hot | extracted tile | met |

The last six rows are the project's own (signoff/regfile.toml and signoff/tile.toml). The tile is DRC-clean in both decks and matches its schematic. Four planted faults are caught: ISO one edge late in the sequencer (cocotb bench), a bit cell whose second write device is wired to Q (the column's write rows), a footer gate left off FEN in the tile's script (LVS), and row footers drawn and entered at 1 um instead of 3 um (the tile's discharge, 1.24 ns at fs_hot).

The narrow footers also move the model. At fs_hot its stack current falls from 50.6 uA to 16.5 uA, its bitline stage grows from 0.391 ns to 1.151 ns and its read access from 2.092 ns to 2.924 ns, against 2.105 ns and 2.844 ns on the transistors, so the model still agrees within 2.8% (`signoff sim` of the model bench at fs_hot on a copy of commit 701b9ab with the fault's patch applied). The read access row alone would not catch this fault, because 2.844 ns is still within 4.5 ns.

The model at each corner, against the read bench's transistors at the corner's own temperature (model bench, same CI run):

| corner | clock (ns) | wordline (ns) | bitline (ns) | output (ns) | model read (ns) | transistors (ns) | error |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.683 | 0.254 | 0.267 | 0.406 | 1.610 | 1.620 | 0.61% |
| ss_cold, 1.62 V, -40 C | 1.094 | 0.428 | 0.365 | 0.732 | 2.620 | 2.545 | 2.92% |
| ff_hot, 1.98 V, 100 C | 0.544 | 0.188 | 0.224 | 0.277 | 1.232 | 1.221 | 0.89% |
| sf_hot, 1.62 V, 100 C | 0.822 | 0.312 | 0.325 | 0.473 | 1.932 | 1.914 | 0.95% |
| fs_hot, 1.62 V, 100 C | 0.870 | 0.331 | 0.391 | 0.501 | 2.092 | 2.083 | 0.41% |

At tt the model gives 4.90 pJ a read of both ports, 1.95 pJ a write, 2.95 pJ an idle cycle and 112.6 pJ a wake, and at ff_hot 6.11, 2.47, 3.82 and 141.3 pJ. Sleeping saves energy once the macro would idle for more than 382 ns at tt and 374 ns at ff_hot. `make model-sweep` gives the sleep current over the whole supply and temperature range and the power study (doc/model-sweep.md), and `make pin-timing` the set-up and hold at the pins (doc/pin-timing.md), both run outside CI.

Read access and output hold, in ns, at -40 C and 100 C. The output hold is the time from the CLK pin's rise to the first output leaving its previous level by 10% of the supply, the least over every output and edge.

| corner | access -40 C | access 100 C | output hold -40 C | output hold 100 C |
|---|---|---|---|---|
| tt, 1.8 V | 1.587 | 1.640 | 0.526 | 0.524 |
| ss_cold, 1.62 V | 2.545 | 2.471 | 0.828 | 0.748 |
| ff_hot, 1.98 V | 1.125 | 1.221 | 0.386 | 0.399 |
| sf_hot, 1.62 V | 2.117 | 1.914 | 0.699 | 0.616 |
| fs_hot, 1.62 V | 2.010 | 2.083 | 0.665 | 0.642 |

At every corner the read bench also flips the write bitlines of its measured bits at every read edge, against the reads, and no bit reads wrong. Against the run of commit 16ca6c1, which held them still, access moved by -2.4% to +0.4%.

At every corner the read launched on the ready edge sets the access figure, because RCLK waits for ISO to fall.

The whole-macro benches at each corner. Only the power at tt and the sleep current at ff_hot are rows of the specification, and the stretch goal of 2 uA is judged at ff_hot alone.

| corner | macro errors | power (mW) | wake errors | retention errors | sleep (uA) | ready (ns) | inrush peak (mA) | VDDP at the cold wake (mV) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0 | 1.064 | 0 | 0 | 0.006 | 10.09 | 48.5 | 12.0 |
| ss_cold, 1.62 V, -40 C | 0 | 0.828 | 0 | 0 | 0.002 | 10.16 | 31.0 | 11.0 |
| ff_hot, 1.98 V, 100 C | 0 | 1.454 | 0 | 0 | 1.726 | 10.07 | 59.4 | 12.5 |
| sf_hot, 1.62 V, 100 C | 0 | 0.867 | 0 | 0 | 0.031 | 10.12 | 34.6 | 9.3 |
| fs_hot, 1.62 V, 100 C | 0 | 0.926 | 0 | 0 | 2.084 | 10.11 | 35.1 | 10.1 |

The worst sleep current is at fs_hot, where the array leaks more than at ff_hot. doc/architecture.md splits it by where it flows. A clock that keeps running through sleep adds the sleepclk bench's figure, 1.74 to 2.56 uA over the five corners.

Three items stand open in signoff/pending, which CI prints: the 32-by-32 file of the specification's later part, CI's budget of 150 CPU-minutes (below and doc/ci-cost.md), and the crossing of passives against transistors, which `signoff` cannot give the extracted tile (a stand-in run by hand with the tile's capacitance scaled moved read access by -1% and +3%, doc/crossings.md).

## Tools

The project needs `signoff`, the project's installed sign-off command (`signoff help`). It runs every bench of signoff/regfile.toml at every corner and holds each figure to the specification, and signoff/tile.toml checks the drawn tile's DRC, LVS and bitline discharge. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, signoff/pending, which CI prints. The rest comes with the machine: ngspice, Yosys, Icarus Verilog, OpenROAD's flow, Magic, netgen and KLayout, and the SKY130 PDK under `$PDK_ROOT`. Python packages (numpy, pytest, cocotb, matplotlib) come from PyPI.

## Use

Two commands do all the set-up on a fresh machine. The first builds the sequencer netlist and the drawn tile and runs the whole macro at the typical corner (the macro bench, then the sleep bench), and the second runs the tests and every sign-off configuration, as CI does:

```
make
make check
```

`make check` is what `.ci/run` calls, with `-j` sized from the cores and the memory. To work on one bench at one corner, run `signoff sim signoff/regfile.toml read --corner ss_cold` (benches: macro, read, write, column, hnm, sleepclk, sequencer, sequencer_flow, sleep, and tile_read in signoff/tile.toml). The model bench, `signoff sim signoff/regfile.toml model --corner tt`, prints the model's parameters and figures beside the read bench's transistors. These targets run outside CI and write their records under doc/:

| target | what it does | record |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges | doc/crossings.md |
| `make model-sweep` | sleep current from the model over 1.62 to 1.98 V and -40 to 100 C at each process corner, with the transistor points, the footers in figures and the cycle-level power study (about 6 minutes on 8 cores) | doc/model-sweep.md, run on the clean clone of commit e89c8ee after its CI |
| `make pin-timing` | set-up and hold of each input group at the pins, by bisection (about 28 CPU-minutes) | doc/pin-timing.md, runs on commit 16ca6c1 with the target's own files added |
| `make datasheet` | the datasheet's plots from the last CI run's output, or from runs of its own where there is none | doc/read.png, doc/wake.png, doc/sleep_current.png, doc/tile.png, made on the clean clone of commit e89c8ee from its CI run |

## Cost of the benches

The clean-clone run of `.ci/run` on commit e89c8ee took 41 minutes 44 s of wall time on 8 cores with `signoff run -j 6`, and 229 CPU-minutes of user time in all (`/usr/bin/time` around `.ci/run`), nothing else running. Both are over the budget of 40 minutes on 8 cores and 150 CPU-minutes, which stands in signoff/pending after three recorded attempts (doc/ci-cost.md). CPU time on this machine varies widely between runs of the same work: the run of commit 16ca6c1, whose whole-macro benches took exactly the same iterations, took 37 minutes 1 s and 169 CPU-minutes, and there the five macro runs took 74.7 CPU-minutes against 97.0 here. `.ci/run` sizes `-j` from the cores and from the whole-macro runs' peak, 3.4 GB each with 2.5 GB kept for the rest, and the configuration lists the macro bench first, the sleep bench after the short benches and the model bench last. On 2 cores the same work would take about 85 to 120 minutes.

Each figure below is the run time that ngspice reported for its own process (one thread) in the run of commit e89c8ee, where five or six runs shared the machine at once, and the largest program size that a run of the bench reported. The write, column, sleepclk, hnm and tile_read decks print no program size, and their peaks are those of the rehearsal of commit ed63ba1.

| bench | devices | runs in CI | time a run | CPU minutes in all | peak memory |
|---|---|---|---|---|---|
| macro | about 5,100 | 5 corners | 19.4 min | 97.0 | 3.5 GB |
| sleep | about 5,100 | 5 corners | 15.0 min | 74.8 | 3.5 GB |
| read | about 2,400 | 5 corners x 2 temperatures | 91 s | 15.2 | 1.7 GB |
| model | block decks, then the read bench's deck | 5 corners | 149 s | 12.4 | 1.7 GB |
| column | about 420 | 30 samples at fs_hot, ss_cold and sf_hot, and 60 more for the planted fault | 7 s | 10.4 and 6.4 | 0.3 GB |
| write | 913 | 5 corners x 2 temperatures | 29 s | 4.8 | 0.65 GB |
| sleepclk | about 330 | 5 corners | 55 s | 4.6 | 0.23 GB |
| hnm | 10 | 30 samples at ss_cold | 0.8 s | 0.4 | 35 MB |
| tile_read (signoff/tile.toml) | 11 extracted tiles and a column's periphery | 5 corners, and 5 more for the planted fault | 17 s | 1.5 and 1.4 | 0.8 GB |
| sequencer, sequencer_flow | 18 kit cells | once | 3 s and about 3 min | 4 | 0.6 GB |

The whole-macro benches spend their time evaluating devices, about 5 Newton iterations a time point and 80 to 90 time points a cycle, which is 17 to 23 s of CPU a simulated cycle. The macro bench runs 49 cycles and the sleep bench 26 cycles and 51 us of sleep. Set-up takes under a minute for each.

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
| SLEEP | in | VDD | sleep request, synchronous to CLK, launched from a flop on CLK and held at least as long as a kit dfxtp_1's clock-to-output delay |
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
| rtl/, synth/, flow/, mk/ | sequencer RTL, its synthesis to kit cells, its stock OpenROAD flow |
| tests/ | pytest tests of the measurements, the sequencer's cocotb bench and reset test, planted faults |
| signoff/ | configurations, locked limits, pending list, and in signoff/sweep/ the configurations of the sweeps outside CI |
| crossings/ | corners at the crossings of the specification's ranges |
| doc/ | datasheet and its plots, architecture as built, design review, design failures, crossings, model sweep, pin timing, CI cost |
