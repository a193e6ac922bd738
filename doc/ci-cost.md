# Cost of CI

CI builds the routed sequencer and the drawn tile, runs the tests, and then runs `signoff run` on signoff/regfile.toml and signoff/tile.toml, whole, on a clean clone. The plan's budget is 40 minutes of wall time and 150 CPU-minutes on 8 cores. CI itself is refused after 120 minutes, and a later machine may have only 2 cores, so the same work must also fit there.

## The run of commit a4e00e5

The clean-clone run of `.ci/run` on commit a4e00e5 (2026-12-22, 8 cores, `signoff run -j 6`, nothing else on the machine) ended in SIGNOFF PASS for the tile and SIGNOFF OPEN for the macro, whose one open row is the project's own and out of reach (doc/aggressor-timing.md). It took 24 minutes 13 s of wall time and 131 CPU-minutes of user time (`/usr/bin/time` around `.ci/run`), with a largest run of 3.73 GB. That is within the budget of 40 minutes and 150 CPU-minutes, but this machine ran the same work about 1.7 times as fast as the one that ran commit d392444 below, whose whole-macro runs took 3% fewer iterations, so the budget holds on one machine and not on the other, and `ci_budget` stays in signoff/pending.

| bench | runs | CPU minutes | Newton iterations in all |
|---|---|---|---|
| macro | 5 | 53.8 | 135,680 |
| sleep | 5 | 43.3 | 103,480 |
| read | 10 | 10.1 | 46,805 |
| column and its planted fault | 120 and 60 | 6.6 and 2.8 | 256,877 and 126,504 |
| model | 5 | 7.6 | |
| write | 10 | 1.8 | 35,731 |
| tile_read and its planted fault | 5 and 5 | 0.8 and 0.8 | 3,967 and 3,961 |
| sleepclk | 5 | 1.1 | 43,331 |
| hnm | 30 | 0.2 | |
| sequencer, sequencer_flow and the late-ISO fault | 1 each | 0.2 | |

Against commit d392444 the macro bench took 3.3% more iterations and the sleep bench 3.0% more, from the routed sequencer of this revision, the header's two inverters of segment 1's state and the SLEEP source that copies the clock's path. The read bench took 4.5% fewer, with its all-ones row on the ready edge. Held to 2 cores, this work would take about 66 minutes on this machine and about 2 hours on the slower one (every run's CPU time over two, plus the build and the tests), near CI's 120 minutes, so a 2-core CI still depends on the machine.

## The run of commit d392444

The clean-clone run of `.ci/run` on commit d392444 (2026-12-21, 8 cores, `signoff run -j 6`, nothing else on the machine) ended in SIGNOFF PASS for both configurations. It took 41 minutes 56 s of wall time and 224 CPU-minutes of user time (`/usr/bin/time` around `.ci/run`), with a largest run of 3.70 GB. The build and the tests took the first 2.5 minutes. Both budgets are missed, so the item stays in signoff/pending as `ci_budget`. The clean-clone run of commit cbd55e6, whose benches differ only in the 20 fF on READY in the model's clock deck, took 39 minutes 45 s and 214 CPU-minutes, with one more single-thread simulation on the machine for its first 8 minutes.

| bench | runs | CPU minutes | Newton iterations in all |
|---|---|---|---|
| macro | 5 | 85.7 | 131,350 |
| sleep | 5 | 70.8 | 100,501 |
| read | 10 | 18.8 | 48,999 |
| column and its planted fault | 120 and 60 | 14.2 and 7.4 | 256,877 and 126,504 |
| model | 5 | 15.2 | |
| write | 10 | 4.4 | 36,033 |
| tile_read and its planted fault | 5 and 5 | 1.4 and 1.4 | 3,967 and 3,961 |
| sleepclk | 5 | 2.3 | 43,179 |
| hnm | 30 | 0.4 | |
| sequencer, sequencer_flow and the late-ISO fault | 1 each | 0.2 | |

The CPU minutes are ngspice's own run times, and the model's are the CPU times that its bench reports for its decks. The iteration counts are exact and repeat from run to run: both runs above took exactly these. CPU time does not: the same macro runs took 88.6 CPU-minutes in the run of commit cbd55e6 and 85.7 here, and this machine has taken 0.17 s to 0.33 s of CPU for the same whole-macro time point in different runs.

Held to 2 cores, the same work would take about 115 minutes. This is an estimate, not a run: every run's CPU time over two, plus the build and the tests. The clean clone of commit 392f326, held to 2 cores with `taskset -c 0,1`, took 2 hours 19 minutes and 262 CPU-minutes, and at that run's speed this CI's 5% more whole-macro iterations would take about 2 hours 25 minutes. Whether CI fits 2 cores therefore depends on the machine.

## This revision

The review of the macro as built asked that the whole-macro benches keep only the cycles that a row needs. Compared with the clean-clone CI of commit e89c8ee:

- The sleepclk bench runs 155 ns, four warm-up cycles and two windows of five, instead of 405 ns, for the same settle check (3,366 time points a run against 8,819).
- The build routes the sequencer once, because every bench simulates the routed netlist, and the sequencer_flow bench times that result (6 s) instead of running the flow again (about 3 minutes).
- The whole-macro benches run first, the five macro runs and one sleep run at once, and the other sleep runs take the slots that the macro runs free.
- Both whole-macro benches stop 1 ns after their last edge instead of a period after it.
- The sleep bench reads every word on both ports once, after its last sleep, which reads back the three ready-edge writes as well. Both ports reading every word needs 16 cycles, as the two half reads after each sleep did before, so the count of cycles is the same.
- Starting the macro bench awake was weighed and left. Its two asleep cycles take about 55 time points each against about 110 for an active cycle, about 2% of the run, and the cold wake with the registers tipped toward their worst states stays covered in the function row's bench as well.

Two larger cuts were weighed and left. Random traffic is needed only at tt, for the power row, and the 50 us sleep only at ff_hot, for the sleep current row. But the locked rows take the power from the macro bench and the sleep current from the sleep bench, which also carry rows at every corner, and a deck runs alike at every corner, so either cut would need a deck that changes with its corner.

The work also grew. The routed sequencer has 374 devices against the mapped one's 248, SLEEP now comes from a kit buffer ahead of the edge, the keeper row also runs at ff_hot (30 more samples), and the read bench holds the presets of its write path. The whole-macro benches took 2.4% (macro) and 8.5% (sleep) more iterations than in the CI of commit e89c8ee (128,313 and 92,663).

## Earlier attempts

Three attempts to reach the budget were recorded before this revision.

1. Split and reduced benches. The first cut ran one whole-macro bench of 29 to 40 minutes a corner, and its CI took about 200 CPU-minutes. The wake and sleep work moved to a sleep bench, the read and write benches were given reduced netlists of about 2,200 and 900 devices, the whole-macro benches took kit buffers for their inputs and device bypass, and `-j` came from the memory as well as the cores. The clean-clone rehearsal of commit ed63ba1 took 39 minutes 11 s on 8 cores and 207 CPU-minutes.
2. Simulator settings. The first 150 ns of the macro bench at tt were run with one setting changed at a time, from the deck of commit f0d6c0e. Only a looser truncation error (trtol 10) cut the iterations, by 12%, and it was not adopted, because it loosens the time-step control of every whole-macro figure. Gear integration costs the macro bench about a third more iterations than the trapezoidal rule, and the rejections are truncation-error rejections, not failed Newton solves.

| setting | accepted points | rejected points | iterations | against as built |
|---|---|---|---|---|
| as built: trapezoidal, KLU, bypass | 1,237 | 280 | 7,416 | |
| Gear | 1,678 | 482 | 9,786 | +32% |
| Gear, trtol 10 | 1,468 | 411 | 8,822 | +19% |
| Sparse 1.3 in place of KLU | run stopped after 12 minutes, against 4.5 | | | slower |
| trapezoidal, itl4 30 | 1,237 | 280 | 7,416 | same |
| trapezoidal, trtol 10 | 1,082 | 202 | 6,492 | -12% |
| no device bypass | 1,238 | 283 | 7,400 | same count, load time +37% |
| vntol 1e-4 | 1,245 | 294 | 7,246 | -2% |
| trapezoidal damped, xmu 0.45 | 1,225 | 302 | 7,530 | +2% |

3. Damped trapezoidal integration in the sleep bench. The trapezoidal rule damped slightly (xmu 0.45) gave Gear's figures with about a fifth fewer iterations in runs by hand, but in the clean-clone CI of commit 3a6ee8e VDDP ended the first sleep at tt at 1.804 V against Gear's 1.713 V and was still moving 5.4 mV a microsecond, so the measurement refused the sleep as unsettled. With 50 ns steps the damped rule does not follow VDDP's slow decay, and the sleep bench went back to Gear.

The clean-clone CI of commit 16ca6c1 took 37 minutes 1 s and 169 CPU-minutes, that of commit e89c8ee 41 minutes 44 s and 229 CPU-minutes for exactly the same whole-macro iterations, and that of commit 392f326 54 minutes and 289 CPU-minutes.

## What would reach the budget

The budget leaves about 90 CPU-minutes for the ten whole-macro runs beside the other benches, about 9 minutes a run against the 13 to 18 that they take here. That needs about half the cycles, which the rows do not allow, or about half the devices or time points a cycle, which the settings above do not give.
