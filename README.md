# vilgate regfile

vilgate regfile is a 16-word by 16-bit register file hard macro for SKY130, with two read ports (A and B) and one write port, for the integer pipeline of a duty-cycled RISC-V processor at 100 MHz. Its 10T storage cell has two single-ended nfet_01v8_lvt read stacks that end on a footer shared by the row, and the footer is on only while a port reads that row. Every read-bitline leakage path through an unread row therefore has two devices off while the other port's bitlines are high, and the keeper is sized for the case where the other port discharges them. Between bursts the periphery sleeps behind a two-segment PMOS header while the array stays on VDD and keeps its contents, and the macro is back at full speed within two clock edges.

```
 SLEEP, RST_N ──► sequencer (VDD) ──► SEG1_N, SEG2_N ──► header ──► VDDP (26.8 pF decoupling)
                                  └─► ISO, READY
 CLK ──► clock tree (VDDP) ──┬─► read address latches ─► predecode A, B ─► clocked NAND drivers ─► RWLA, RWLB, FEN
                             ├─► write registers ─► predecode W (with WE) ─► clocked NAND drivers ─► WWL
                             │                   └─► write drivers ─► WBL, WBLB
                             └─► precharge, output latches
 array of 16 x 16 10T cells (VDD) ──► RBLA, RBLB ──► keeper, skewed sense ──► output latch ──► gated driver ──► QA, QB
```

## Results

Every figure below was made by the CI run of 2026-12-20 (`.ci/run`, which calls `signoff run signoff/regfile.toml`) on a clean clone of commit 7e88832. Every block is still its schematic, with estimated wire loads, because the tile is not drawn yet. The verdict of that run was SIGNOFF OPEN, with the model row as its only open item.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| read access, CLK pin to valid data on both ports, 20 fF | at most 4.5 ns (stretch 3.5 ns) | 2.129 ns | ss_cold, -40 C | met, stretch met |
| write complete from write wordline rise | at most 3 ns | 0.229 ns | ss_cold, 100 C | met |
| power, two reads and one write of random data a cycle at 100 MHz | at most 2 mW | 0.946 mW | tt | met |
| function, checkerboard and inverse to every word, both ports every cycle | 0 bit errors | 0 | every corner | met |
| ready after SLEEP falls, from VDDP at 0 V and after sleep | at most 20 ns | 9.99 ns | sf_hot | met |
| read launched on the ready edge | 0 bit errors | 0 | every corner | met |
| retention, every word on both ports after sleep with CLK stopped | 0 bit errors | 0 | every corner | met |
| sleep current, VDDP settled | at most 10 uA (stretch 2 uA) | 1.724 uA | ff_hot | met, stretch met |
| hold noise margin, mean minus 3 sigma of 30 samples | at least 300 mV | 598.95 mV | ss_cold | met |
| model read access against the transistors | within 10% | not measured | | open, no model yet |
| sequencer cocotb bench | 0 failures | 0 | RTL | met |
| sequencer reset test in Icarus | 0 unknown outputs | 0 | RTL | met |
| routed sequencer setup slack, slow corner, 5% derate | at least 0 ns | 0.251 ns | ss_n40C_1v60 | met |
| routed sequencer hold slack, fast corner, 5% derate | at least 0 ns | 0.253 ns | ff_n40C_1v95 | met |
| routed sequencer violations | 0 | 0 | | met |

The whole-macro bench gave these figures at each corner in the same run. Only the power at tt and the sleep current at ff_hot are rows of the specification.

| corner | errors | wake errors | retention errors | power (mW) | sleep (uA) | ready (ns) | inrush peak (mA) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0 | 0 | 0 | 0.946 | 0.008 | 9.97 | 9.4 |
| ss_cold, 1.62 V, -40 C | 0 | 0 | 0 | 0.736 | 0.002 | 9.97 | 6.1 |
| ff_hot, 1.98 V, 100 C | 0 | 0 | 0 | 1.286 | 1.724 | 9.99 | 59.4 |
| sf_hot, 1.62 V, 100 C | 0 | 0 | 0 | 0.767 | 0.028 | 9.99 | 29.0 |
| fs_hot, 1.62 V, 100 C | 0 | 0 | 0 | 0.820 | 2.083 | 9.96 | 35.3 |

Read access over the corners, both temperature ends each, in ns: tt 1.34 and 1.40, ss_cold 2.13 and 2.11, ff_hot 0.96 and 1.05, sf_hot 1.74 and 1.66, fs_hot 1.70 and 1.73 (at -40 C and 100 C). At tt and ss_cold the read on the ready edge sets the figure, because RCLK waits there for ISO to fall: in `signoff sim` runs before and after that read was timed, access rose from 1.08 to 1.40 ns at tt and from 1.65 to 2.13 ns at ss_cold.

## Tools

The project needs `signoff`, the project's installed sign-off command (`signoff help`). It runs every bench of signoff/regfile.toml at every corner and holds each figure to the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, signoff/pending, which CI prints. The rest comes with the machine: ngspice, Yosys, Icarus Verilog, OpenROAD's flow, Magic and netgen, and the SKY130 PDK under `$PDK_ROOT`. Python packages (numpy, pytest, cocotb) come from PyPI.

## Use

Two commands do all the set-up on a fresh machine. The first builds the sequencer netlist and runs the whole macro at the typical corner, and the second runs the tests and every sign-off configuration, as CI does:

```
make
make check
```

`make check` is what `.ci/run` calls, with `-j` sized so that the whole-macro runs fit in memory. To work on one bench at one corner, run `signoff sim signoff/regfile.toml read --corner ss_cold` (benches: read, write, macro, hnm, sequencer, sequencer_flow).

## Cost of the benches

Each bench's set-up time, run time and memory were measured on its first run at tt on this machine (8 cores, 23 GB), one ngspice thread a run. CI gives `signoff run` a `-j` of the available memory divided by 5 GB, which keeps four whole-macro runs (3.8 GB each at their peak) within memory, so the fifth corner waits for a free slot.

| bench | devices | set-up | one run at tt | peak memory | runs in CI |
|---|---|---|---|---|---|
| read | about 3,000 | 31 s | 142 s | 2.7 GB | 5 corners x 2 temperatures |
| write | about 3,000 | 31 s | about 120 s | 2.7 GB | 5 corners x 2 temperatures |
| macro | about 5,400 | about 90 s | 29 to 40 min | 3.8 GB | 5 corners |
| hnm | 10 | under 1 s | under 1 s | small | 30 samples at ss_cold |
| sequencer | | | about 2 s | small | once |
| sequencer_flow | 13 cells | | 119 s | small | once |

The read figure comes from `ngspice -b` on the read bench's tt deck with `rusage all`, and the write figure from `/usr/bin/time -v` around `signoff sim ... --corner tt`. The macro's run times are those of the CI run above, 29 minutes alone (fs_hot) and 34 to 40 minutes four at a time, and its memory is the peak that `/usr/bin/time -v` saw. The whole CI run took 75 minutes on 8 cores with `-j 4`.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | leaf blocks, one SPICE subcircuit a file, each size with its reason |
| netlist/ | the levels above: array, array with only its far corner drawn, core, macro |
| benches/ | ngspice decks, the shared bench harness, and stimulus generated by `regfile/stimulus.py` |
| regfile/ | stimulus generator and the benches' measurements (Python) |
| rtl/, synth/, flow/, mk/ | sequencer RTL, its synthesis to kit cells, its stock OpenROAD flow |
| tests/ | pytest tests of the measurements, the sequencer's cocotb bench and reset test |
| signoff/ | configuration, locked limits, pending list |
| doc/ | design review, design failures |

## Ports

| port | direction | supply | function |
|---|---|---|---|
| CLK | in | VDDP, VDD | clock, 100 MHz, may stop at either level in sleep |
| RA[3:0], RB[3:0] | in | VDDP | read addresses, sampled at the rising edge |
| WA[3:0], WE, D[15:0] | in | VDDP | write address, enable and data, sampled at the rising edge |
| QA[15:0], QB[15:0] | out | VDDP | read data, valid at most 4.5 ns after CLK rises and held until the next rise, low in sleep |
| SLEEP | in | VDD | sleep request, synchronous to CLK |
| RST_N | in | VDD | asynchronous reset of the sequencer, which leaves the macro asleep |
| READY | out | VDD | high while accesses are accepted |
| VDD, VSS | supply | | 1.62 to 1.98 V; VDD is the net VPWR in the netlists |

A read returns the word as it was before the write of the same cycle. A write happens in the low phase of its cycle, and a cycle with WE low writes nothing. After SLEEP falls, segment 1 of the header turns on at the next falling edge, and the next rising edge (the ready edge) turns segment 2 on, drops ISO and raises READY. Reads and writes may be launched on the ready edge. The rising edge that sees SLEEP high drops READY and turns both segments off, and no access may be launched on it.
