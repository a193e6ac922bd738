# Crossing corners

CI holds the macro to its limits at five corners (tt, ss_cold, ff_hot, sf_hot and fs_hot). The specification's ranges of process, supply (1.62 to 1.98 V), temperature (-40 to 100 C) and parasitics also allow corners that pair those extremes differently. Each block's shortest bench is run once at three of these crossings, outside CI, before the corners are taken as closed.

| corner | process | supply | temperature | R and C | crossing |
|---|---|---|---|---|---|
| ss_cold_lowrc | ss | 1.62 V | -40 C | low | slow transistors with low parasitics |
| ff_hot_lowvdd | ff | 1.62 V | 100 C | low | fast and hot at the low supply |
| ff_hot_highrc | ff | 1.98 V | 100 C | high | fast transistors with high parasitics |

The read and write benches run at both -40 C and 100 C at every corner, because their rows ask for both ends of the range. The four high-supply hot corners of the same corner file serve the whole-macro sleep bench alone.

## How the runs were made

The commands are those of the `crossings` target in the Makefile. They were run on this machine on 2026-12-21, after `make netlist`, one bench at a time on one ngspice thread, with two different benches at once. Each run was given its own folder with `--out build/crossings/run.BENCH.CORNER`, and its printed lines are in `build/crossings/BENCH.CORNER.log`:

```
signoff sim crossings/crossings.toml read --corner ss_cold_lowrc -j 1 --out build/crossings/run.read.ss_cold_lowrc
signoff sim crossings/crossings.toml hnm --corner ss_cold_lowrc --samples 0 -j 1 --out build/crossings/run.hnm.ss_cold_lowrc
signoff sim crossings/tile.toml tile_read --corner ss_cold_lowrc -j 1 --out build/crossings/run.tile_read.ss_cold_lowrc
```

The benches were read, write, column, hnm, sleepclk and tile_read, each at the three corners, and the whole-macro sleep bench at the four high-supply hot corners. The target gives `--samples 0` to every bench, and the first runs gave it to column and hnm alone, the only benches with sampled rows, so the other figures are unchanged by it.

The crossing runs started at commit ef339f4 with a clean working tree. While they ran, the working tree took uncommitted changes that were then committed as ed8b37f. Those change the whole-macro harness, the order of the benches in CI, the stimulus generator and comments, and none of the files that these six benches read apart from a comment in the slow inverter's cell, so every figure below holds for both commits. The CI-corner figures in the last column of each table were made next, from the same files, with the same commands through `crossings/crossings.toml` and `crossings/tile.toml`, which hold the CI corners too. They are logged as `build/crossings/ci.BENCH.CORNER.log`. The write and column runs were made again on commit c3600f5, after the write driver and the column bench changed, as their sections say. The 18 crossing runs took 1,125 s of CPU (about 11 minutes of wall time in two lanes). When the last of them ended, the working tree held an uncommitted change to the design failure notes, which no bench reads.

Note that the column and hnm rows are judged as mean minus three sigma of 30 mismatch samples. With `--samples 0` these benches give the nominal figure, and signoff judges no row. The results below hold those nominal figures to the row's limit as a check of the design point only.

## Read

Access is timed from the CLK pin to valid data on both ports, with the periphery from its schematics and the far tile from its extraction. The nearest CI corners are ss_cold for ss_cold_lowrc and ff_hot for both fast crossings, with fs_hot (same supply and temperature as ff_hot_lowvdd) given as well.

| bench | corner | figure | value | limit | result | CI corner |
|---|---|---|---|---|---|---|
| read | ss_cold_lowrc, -40 C | access_ns | 2.577 | at most 4.5 (stretch 3.5) | met, stretch met | 2.576 (ss_cold) |
| read | ss_cold_lowrc, 100 C | access_ns | 2.480 | at most 4.5 (stretch 3.5) | met, stretch met | 2.480 (ss_cold) |
| read | ss_cold_lowrc, both | wrong_bits | 0 | 0 | met | 0 |
| read | ff_hot_lowvdd, -40 C | access_ns | 1.636 | at most 4.5 (stretch 3.5) | met, stretch met | 1.134 (ff_hot), 2.060 (fs_hot) |
| read | ff_hot_lowvdd, 100 C | access_ns | 1.672 | at most 4.5 (stretch 3.5) | met, stretch met | 1.237 (ff_hot), 2.105 (fs_hot) |
| read | ff_hot_lowvdd, both | wrong_bits | 0 | 0 | met | 0 |
| read | ff_hot_highrc, -40 C | access_ns | 1.134 | at most 4.5 (stretch 3.5) | met, stretch met | 1.134 (ff_hot) |
| read | ff_hot_highrc, 100 C | access_ns | 1.237 | at most 4.5 (stretch 3.5) | met, stretch met | 1.237 (ff_hot) |
| read | ff_hot_highrc, both | wrong_bits | 0 | 0 | met | 0 |

## Write

These runs were made again after each write driver gained its cross-coupled holders on the low bitline (commit c3600f5), and the CI-corner figures are those of the same runs (`signoff sim signoff/regfile.toml write --corner C`) on that commit.

| bench | corner | figure | value | limit | result | CI corner |
|---|---|---|---|---|---|---|
| write | ss_cold_lowrc, -40 C | write_ns | 0.336 | at most 3 | met | 0.336 (ss_cold) |
| write | ss_cold_lowrc, 100 C | write_ns | 0.326 | at most 3 | met | 0.326 (ss_cold) |
| write | ss_cold_lowrc, -40 C | write_hold_ns | 0.644 | at least 0.1 | met | 0.644 (ss_cold) |
| write | ss_cold_lowrc, 100 C | write_hold_ns | 0.748 | at least 0.1 | met | 0.748 (ss_cold) |
| write | ff_hot_lowvdd, -40 C | write_ns | 0.214 | at most 3 | met | 0.152 (ff_hot), 0.267 (fs_hot) |
| write | ff_hot_lowvdd, 100 C | write_ns | 0.222 | at most 3 | met | 0.165 (ff_hot), 0.283 (fs_hot) |
| write | ff_hot_lowvdd, -40 C | write_hold_ns | 0.460 | at least 0.1 | met | 0.254 (ff_hot), 0.545 (fs_hot) |
| write | ff_hot_lowvdd, 100 C | write_hold_ns | 0.571 | at least 0.1 | met | 0.313 (ff_hot), 0.613 (fs_hot) |
| write | ff_hot_highrc, -40 C | write_ns | 0.152 | at most 3 | met | 0.152 (ff_hot) |
| write | ff_hot_highrc, 100 C | write_ns | 0.165 | at most 3 | met | 0.165 (ff_hot) |
| write | ff_hot_highrc, -40 C | write_hold_ns | 0.254 | at least 0.1 | met | 0.254 (ff_hot) |
| write | ff_hot_highrc, 100 C | write_hold_ns | 0.313 | at least 0.1 | met | 0.313 (ff_hot) |
| write | every crossing, both | failed_writes | 0 | 0 | met | 0 |

## Read column

Nominal figures, without mismatch, made again after the column bench took its sense trip from a ramp with the output latch held transparent (commit c3600f5). The CI corners judge these rows as mean plus or minus three sigma of 30 samples, and those figures are in the project's overview.

| bench | corner | figure | value | limit | result |
|---|---|---|---|---|---|
| column | ss_cold_lowrc | keeper_margin_mv | 640.3 | at least 0 | met (nominal) |
| column | ss_cold_lowrc | trip_ns | 0.360 | at most 0.8 | met (nominal) |
| column | ss_cold_lowrc | write_ns | 0.133 | at most 1.5 | met (nominal) |
| column | ff_hot_lowvdd | keeper_margin_mv | 628.6 | at least 0 | met (nominal) |
| column | ff_hot_lowvdd | trip_ns | 0.294 | at most 0.8 | met (nominal) |
| column | ff_hot_lowvdd | write_ns | 0.100 | at most 1.5 | met (nominal) |
| column | ff_hot_highrc | keeper_margin_mv | 795.8 | at least 0 | met (nominal) |
| column | ff_hot_highrc | trip_ns | 0.235 | at most 0.8 | met (nominal) |
| column | ff_hot_highrc | write_ns | 0.076 | at most 1.5 | met (nominal) |

## Bit cell hold margin

Nominal figures, without mismatch. The row holds mean minus three sigma at ss_cold, where the CI run under Results in the project's overview gave 598.95 mV, against the nominal 713 mV here. The hold margin of the nominal cell was also run at tt (723.7 mV) and sf_hot (595.5 mV) for comparison.

| bench | corner | figure | value | limit | result | CI corner |
|---|---|---|---|---|---|---|
| hnm | ss_cold_lowrc | hnm_mv | 713.1 | at least 300 | met (nominal) | 713.1 (ss_cold) |
| hnm | ff_hot_lowvdd | hnm_mv | 608.1 | at least 300 | met (nominal) | 677.9 (ff_hot), 627.0 (fs_hot), 595.5 (sf_hot) |
| hnm | ff_hot_highrc | hnm_mv | 677.9 | at least 300 | met (nominal) | 677.9 (ff_hot) |

## Sleep current with CLK running

The sequencer, header and clock tree asleep, with CLK at 100 MHz and VDDP from 0 V.

| bench | corner | figure | value | limit | result | CI corner |
|---|---|---|---|---|---|---|
| sleepclk | ss_cold_lowrc | sleep_ua | 1.736 | at most 10 | met | 1.736 (ss_cold) |
| sleepclk | ff_hot_lowvdd | sleep_ua | 1.979 | at most 10 | met | 2.556 (ff_hot), 1.931 (fs_hot) |
| sleepclk | ff_hot_highrc | sleep_ua | 2.556 | at most 10 | met | 2.556 (ff_hot) |

## Tile

Read wordline rise to the sense trip on a 16-row read bitline, with the drawn tile from its extraction.

| bench | corner | figure | value | limit | result | CI corner |
|---|---|---|---|---|---|---|
| tile_read | ss_cold_lowrc | discharge_ns | 0.469 | at most 0.8 | met | 0.469 (ss_cold) |
| tile_read | ff_hot_lowvdd | discharge_ns | 0.367 | at most 0.8 | met | 0.294 (ff_hot), 0.472 (fs_hot) |
| tile_read | ff_hot_highrc | discharge_ns | 0.294 | at most 0.8 | met | 0.294 (ff_hot) |

## What moved

Every block works at every crossing, and every figure meets its limit, the column and hold-margin figures as nominal values.

The two crossings of parasitics against transistors gave the figures of ss_cold and ff_hot to the last printed digit, except read access at ss_cold_lowrc and -40 C, which is 0.8 ps slower than at ss_cold. The R and C corner selects only the kit's resistor and capacitor models. The extracted tile's wire capacitance is a set of plain capacitors at Magic's nominal values, and the estimated wire loads of the benches are plain capacitors too, so neither follows the corner. The only kit passives in these benches are the poly resistors of the kit tie cells that hold fixed inputs in the read and write benches, and the two on the read address account for the 0.8 ps. You should therefore read ss_cold_lowrc and ff_hot_highrc as repeats of ss_cold and ff_hot. The crossing of passives against transistors has therefore not been exercised by `signoff`, and it stands in signoff/pending for that reason.

As a stand-in, every capacitor of the extracted tile was scaled by the kit's field-oxide capacitance factor of its cap corners (0.81 low, 1.19 high) in the read bench's decks from the clean-clone CI run of commit 16ca6c1, and the decks were run again by hand with ngspice and measured by the read bench's own script. The benches' estimated wire loads were left at their values.

| crossing | tile capacitance | access (ns) | output hold (ns) | wrong bits | at the CI corner |
|---|---|---|---|---|---|
| ss_cold, -40 C, low parasitics | 0.81 times | 2.551 | 0.824 | 0 | 2.576, 0.824 |
| ff_hot, 100 C, high parasitics | 1.19 times | 1.271 | 0.399 | 0 | 1.237, 0.399 |

The one crossing that differs from a CI corner is ff_hot_lowvdd. Its figures lie between those of ff_hot and fs_hot, except the nominal hold margin, which is below both. Against ff_hot, read access moved most, from 1.237 to 1.672 ns at 100 C (35% slower), and write time by about as much (0.165 to 0.222 ns). The read that sets access is the one launched on the ready edge at every corner run here, 0.37 to 0.70 ns behind the slowest later read of the same run (1.18 ns at ff_hot_lowvdd and 100 C), because RCLK waits for ISO to fall. The later reads moved by the same 35%. The tile's bitline discharge moved from 0.294 to 0.367 ns, so the bitline accounts for under a fifth of the 0.43 ns that read access gained, and the rest is the gates of the clock tree, decoder, sense and output at the lower supply. The nominal keeper margin is 629 mV there, against 796 mV at the same process and 1.98 V (ff_hot_highrc), because the bitline's lowest level and the sense trip both scale with the supply. The nominal hold margin fell from 678 to 608 mV (627 mV at fs_hot), still above the 596 mV of sf_hot, which stays the lowest. Write hold rose from 0.254 to 0.460 ns at -40 C. In the write waveforms the previous wordline's fall through 10% of the supply moved from 0.466 to 0.630 ns after the clock edge, and the first movement of the next data on the write bitlines from 0.720 to 1.089 ns, so the next data, which passes the slow inverters before the write drivers, is delayed more at the low supply than the wordline's fall. Sleep current with CLK running fell from 2.56 to 1.98 uA, close to the supply ratio. The current is mostly the clock's switching rather than leakage, as ss_cold at -40 C, where leakage is negligible, still draws 1.74 uA.

## Sleep current at every process corner, 1.98 V, 100 C

The whole-macro sleep bench ran at the four process corners that CI does not run at this supply and temperature, on commit 517cf22 (`signoff sim crossings/crossings.toml sleep --corner C`, logged as `build/crossings/sleep.C.log`). The fast corner, ff_hot, is a CI corner. Every run woke from VDDP at 0 V, read and wrote on each ready edge and read every word on both ports with no wrong bit.

At tt and sf the sleep bench's own check failed the run, because VDDP was still falling at the end of the 50 us sleep (9.8 mV and 5.2 mV over the last microsecond), with the header's leakage and the periphery's nearly balanced. The current in the table for those two corners is read off the run's waveform 100 ns before the sleep ends, and it is not a settled figure. The current is nearly flat there (it changed by 0.05% and 0.02% over 500 ns), because it is the array's leakage from VDD and not VDDP's discharge.

| corner | sleep_ua | VDDP at the end (V) | settled | limit (uA) |
|---|---|---|---|---|
| tt_hot_highvdd | 0.303 | 0.326 | no | 10 |
| ss_hot_highvdd | 0.049 | 0.855 | yes | 10 |
| sf_hot_highvdd | 0.044 | 0.692 | no | 10 |
| fs_hot_highvdd | 2.575 | 0.005 | yes | 10 |

fs is the highest of these, as at 1.62 V, and it is below the 10 uA of the specification's row, which holds at ff_hot.
