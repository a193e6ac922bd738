# Cost of CI

CI runs `signoff run` on signoff/regfile.toml and signoff/tile.toml, whole, on a clean clone. Its budget is 40 minutes of wall time on 8 cores and 150 CPU-minutes of simulation. The wall time is met. The CPU minutes are not, and the item stands in signoff/pending as `ci_budget`. Three attempts to reach it are recorded below.

Nearly all of the CPU time goes to the two whole-macro benches, five runs each. A whole-macro run of about 5,100 transistors evaluates every device at every Newton iteration, and takes 80 to 90 time points a clock cycle and about 5 iterations a time point, so each simulated cycle costs about 17 s of CPU. The macro bench needs 49 cycles (a ready edge, the checkerboard and its inverse, two cycles with WE low, ten random cycles and a read-back), and the sleep bench 26 cycles and 51 us of sleep.

## Attempt 1: split and reduced benches

The first cut ran one whole-macro bench of 29 to 40 minutes a corner, and its CI took about 200 CPU-minutes. The wake and sleep work moved to a sleep bench beside the macro bench, the read and write benches were given reduced netlists of about 2,200 and 900 devices, the whole-macro benches took kit buffers for their inputs and device bypass, and `-j` came from the memory as well as the cores. The clean-clone rehearsal of commit ed63ba1 took 39 minutes 11 s on 8 cores and 207 CPU-minutes (README of that commit).

## Attempt 2: simulator settings

The first 150 ns of the macro bench at tt (15 cycles, with the cold wake) were run with one setting changed at a time, from the deck of commit f0d6c0e. Iterations and time points are exact counts. CPU time is not: the same deck took 267 s and 334 s in two runs on this machine, so the table compares counts.

| setting | accepted points | rejected points | iterations | against as built |
|---|---|---|---|---|
| as built: trapezoidal, KLU, bypass | 1,237 | 280 | 7,416 | |
| Gear | 1,678 | 482 | 9,786 | +32% |
| Gear, trtol 10 | 1,468 | 411 | 8,822 | +19% |
| Sparse 1.3 in place of KLU | run stopped after 12 minutes, against 4.5 | | | slower |
| trapezoidal, itl4 30 | 1,237 | 280 | 7,416 | same |
| trapezoidal, trtol 10 | 1,082 | 202 | 6,492 | -12% |
| no device bypass | 1,238 | 283 | 7,400 | same count, load time +37% |
| rshunt 1e12 | 1,237 | 280 | 7,422 | same |
| vntol 1e-5 | 1,239 | 282 | 7,317 | -1% |
| vntol 1e-4 | 1,245 | 294 | 7,246 | -2% |
| abstol 1e-11 | 1,238 | 281 | 7,403 | same |
| trapezoidal damped, xmu 0.45 | 1,225 | 302 | 7,530 | +2% |
| trapezoidal damped, xmu 0.4 | 1,210 | 308 | 7,646 | +3% |

The rejections are truncation-error rejections, not failed Newton solves (itl4 changes nothing), and the iterations a point do not move with the convergence tolerances. Only a looser truncation error (trtol) cuts the count, by 12%, which would take about 12 CPU-minutes off the macro bench's five runs. That leaves CI far over the budget and loosens the time-step control of every whole-macro figure, so it was not adopted. Gear integration costs the macro bench about a third more iterations than the trapezoidal rule, and the sleep bench, which needed Gear against the ringing of trapezoidal steps of 50 ns in its sleeps, was tried again in the third attempt.

## Attempt 3: damped trapezoidal integration in the sleep bench

The sleep bench ran Gear integration, because the plain trapezoidal rule rings the supply current by about 10 uA around a sleep current of nanoamps over its 50 ns steps in the sleeps. The trapezoidal rule damped slightly (ngspice's xmu of 0.45 in place of 0.5) does not ring there. Run by hand on the sleep bench's deck at fs_hot, the corner where long steps once flipped a sequencer flop, it took 14,489 iterations and 3,012 time points against Gear's 17,680 and 3,711 in the CI run of commit 16ca6c1, 18% fewer iterations, and gave the same figures: every word right, sleep current 2.0837 uA against 2.0837 uA, ready 10.108 ns against 10.107 ns, VDDP at the cold wake 10.10 mV against 10.13 mV, and an inrush peak of 33.9 mA against 35.1 mA. xmu 0.4 took 14,306 iterations with the same figures. Through `signoff sim` of the changed bench, ff_hot gave 1.7263 uA against 1.7262 uA, ready 10.078 ns against 10.070 ns and every word right in 14,705 iterations against 18,289, and ss_cold every word right and ready 10.161 ns against 10.163 ns in 16,249 iterations against 20,541. At ss_cold, where the whole macro draws about 2 nA asleep, the damped rule read 6.9 nA against Gear's 1.7 nA.

The clean-clone CI of commit 3a6ee8e, which had the damped rule, took 74,415 iterations in its five sleep runs against 92,663 with Gear, 20% fewer, but it failed. At tt the sleep bench's measurement found VDDP still moving at the end of the first sleep (5.44 mV over the last microsecond, against at most 5 mV) and the current changing by 84% in 500 ns, and gave no figure, so the wake, ready-edge read and retention rows had no value at tt. VDDP ended that sleep at 1.804 V, against 1.713 V under Gear in the CI run of commit 16ca6c1, where it moved 2.7 mV in the last microsecond. At 50 ns steps the damped rule does not follow VDDP's slow decay as Gear does, so the sleep bench went back to Gear, and its deck is again that of commit 16ca6c1.

The same damping does nothing for the macro bench (table above).

The clean-clone CI of commit 16ca6c1, with the model bench, the narrow-footer fault and the column rows at both mixed corners, took 37 minutes 1 s on 8 cores with `signoff run -j 6` (other simulations shared the machine for its first half) and 169 CPU-minutes of user time, of which ngspice's own runs were 166 minutes: macro 74.7, sleep 51.4, read 12.2, model 7.7, column 6.6 and 4.4 more for its planted fault, write 3.9, sleepclk 2.6, tile_read 1.3 and 1.2 for its planted fault, hnm 0.3. CPU time is itself uncertain by about a fifth on this machine. The CI run of commit 3a6ee8e took 198 CPU-minutes of user time and 35 minutes 54 s, and its five macro runs, with the same 128,313 iterations as those of commit 16ca6c1, took 89.8 minutes against 74.7. The clean-clone CI of commit e89c8ee, whose read bench also holds the write path of its measured bits and is otherwise that of commit 16ca6c1, ran with nothing else on the machine and took 41 minutes 44 s and 229 CPU-minutes of user time, of which ngspice's own runs were 229 minutes: macro 97.0 and sleep 74.8 with exactly the iterations of commit 16ca6c1 (128,313 and 92,663), read 15.2, model 12.4, column 10.4 and 6.4 more for its planted fault, write 4.8, sleepclk 4.6, tile_read 1.5 and 1.4 for its planted fault, hnm 0.4. The budget of 150 CPU-minutes is therefore missed by 13 to 53% depending on the run, and that run also missed the 40 minutes.

## What would reach the budget

The budget leaves about 90 CPU-minutes for the ten whole-macro runs beside the other benches, about 9 minutes a run against the 15 to 20 that they take. That needs either about half the cycles, which the rows do not allow (every word written with the checkerboard and its inverse while both ports read, ten random cycles, every word read on both ports after each of two sleeps), or about half the devices or time points a cycle, which the settings above do not give.
