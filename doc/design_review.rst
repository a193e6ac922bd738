Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who were given only the
specification and the plan and who worked concrete cases through it. Every finding below was
accepted and fixed in the plan or the design. No limit was eased. The last column names the bench
or run that covers the case, and says so plainly where nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A cycle with WE low after a write raised WWL on bitlines that still held the last word,
       so another row was overwritten.
     - serious
     - WE is an input of the write predecode (``dec_pre`` enable of the low address pair), so
       no write wordline rises while the registered WE is low.
     - macro bench, two cycles with WE low and WA on words whose data differ from the
       bitlines, each word read in the next cycle (``errors``)
   * - DR2
     - NMOS clamps on driver outputs fought drivers that powered up high during the ramp, so
       VDDP stalled.
     - serious
     - Isolation is logical. ISO gates the read and write wordline clocks and every output
       driver, and a small holder on VDD keeps each wordline, FEN and output low while VDDP
       is down.
     - sleep bench cold wake (``ready_ns``, ``wake_errors``)
   * - DR3
     - The WE register could power up set and write a random row before the ready edge.
     - serious
     - The write wordline clock is gated by ISO, so no WWL can rise before ISO falls at the
       ready edge. The register itself loads freely (see R1 below).
     - sleep and macro bench cold wakes with the WE register tipped to 1 by ``.ic``
   * - DR4
     - CLK could stop before the header turned off, so VDDP stayed up in sleep.
     - serious
     - The rising edge that sees SLEEP high drops READY, raises ISO and turns both segments
       off.
     - sequencer cocotb bench (CLK stopped at both levels after the sleep edge), sleep bench
       sleeps with CLK stopped high and low (``sleep_ua``, ``retention_errors``)
   * - DR5
     - A 1 us sleep never powers the periphery down, so the benches only saw warm wakes.
     - serious
     - The sleep bench starts asleep with VDDP at 0 V and the periphery's latches tipped
       toward their worst states, and wakes from there.
     - sleep bench cold wake at every corner (``cold_vddp_mv``)
   * - DR6
     - A small SEG1 left VDDP near 0.3 V at the ready edge.
     - serious
     - SEG1 is sized for the ramp and its gate is slewed by a weak always-on driver. With
       high-Vt devices at ss_cold this took 840 um (about 7 ohm) in the header's sizing runs
       (scratch benches, not committed), not the 100 um first estimated.
     - sleep bench cold wake at every corner (``ready_ns``, ``wake_errors``). The 3.37 ns
       ramp at ss_cold comes from the uncommitted sizing runs.
   * - DR7
     - Sleep current was read before VDDP settled.
     - major
     - The sleep lasts until VDDP has settled, which the sleep bench's measurement checks,
       failing otherwise.
     - sleep bench ``sleep_ua`` at ff_hot
   * - DR8
     - Read access did not start at the CLK pin.
     - major
     - The read bench starts at the CLK pin with the clock tree, flop-launched addresses, the
       header and VDDP's decoupling.
     - read bench (``access_ns``), macro bench samples at 4.5 ns
   * - DR9
     - Inputs were sampled on a late internal clock, so a new address could race through.
     - major
     - Latches and registers close on a tap two stages from the pin, behind an input
       inverter, and every bench launches its inputs from kit flops.
     - read and macro benches at ff_hot
   * - DR10
     - Write drivers and WWL started on the same edge.
     - major
     - The drivers take new data from the rising edge, WWL rises in the low phase, and the
       write bench has whole write columns and writes opposite data.
     - write bench (``write_ns``)
   * - DR11
     - The keeper case was miscounted.
     - major
     - The read bench has the keeper case on each port: a 0 read under two singly-cut paths
       with every other row at 1 and the other port discharging its bitlines.
     - read bench at every corner and both temperature ends
   * - DR12
     - Bench cost was over CI's time and memory.
     - major
     - Read and write benches use an array with only its far corner drawn, and the macro
       run's measured cost sets ``minutes`` and CI's ``-j``.
     - measured costs in the README
   * - DR13
     - The hold margin budget sat on the limit.
     - major
     - Budget of 350 mV as mean minus three sigma.
     - hnm bench, 30 samples at ss_cold
   * - DR14
     - The output latch closed against precharge.
     - minor
     - Precharge turns on only after the output latch clock has fallen (NOR of CLK and OCLK).
     - macro bench, outputs also sampled at the next rising edge

A second review of the plan added these cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A write launched on the ready edge was lost, because a WE register cleared while ISO
       is high could not load at that edge.
     - serious
     - The WE register loads at every edge, and only the write wordline clock is gated by ISO.
       ISO falls after CLK has risen, so the gate opens while the write clock is off.
     - macro bench, the ready-edge write read back in the next cycle (``errors``), and sleep
       bench, the writes on all three ready edges read back after the last sleep
       (``retention_errors``)
   * - R2
     - Outputs were checked only before the output latch closes, so a latch that failed to
       hold passed.
     - serious
     - Every output is compared at 4.5 ns after its edge and again at the next rising edge.
     - read and macro bench measurements

The design as built departs from the plan (doc/architecture.md, last table). A third review
was given only the specification and that page, and worked cases through it without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R3
     - While port B discharges on row 15, each unread row's VGND sinks toward B's bitlines
       through B's off access devices, so port A's paths through those rows have one off
       device. The review assumed rows 0 to 13 were only capacitance in the read bench.
     - serious as reported
     - No circuit change. The read bench draws rows 0 to 13 on the measured bits 12 to 15,
       and its keeper case is this one. The plan's wording was corrected.
     - read bench keeper case, every corner and both temperature ends
   * - R4
     - Array leakage estimated at 10 to 32 uA at ff_hot from 90 nA/um, over the 10 uA limit.
     - serious as reported
     - None. A one-cell transient in sleep conditions (bitlines and wordlines at 0 V, VGND
       floating, a scratch deck that is not committed) leaked 6.6 nA at ff_hot. The macro bench,
       which then held the sleeps, measured 1.72 uA for the whole macro at ff_hot in the CI run
       of 7e88832.
     - sleep bench ``sleep_ua`` at ff_hot
   * - R5
     - The ramp figure seemed to leave the 26.8 pF decoupling out of VDDP's load.
     - major as reported
     - Wording only. The 3.37 ns figure includes the decoupling, 38.8 pF in all.
     - sleep bench cold wake at every corner
   * - R6
     - The read on the ready edge waits for ISO to release RCLK, and no figure timed it.
     - major
     - The read bench's ready-edge read now flips every output, so ``access_ns`` includes it.
     - read bench at every corner
   * - R7
     - A write launched on the edge that sees SLEEP high is lost.
     - major as reported
     - None. The interface forbids an access on that edge, and the benches launch none.
     - interface rule in the README
   * - R8
     - The sequencer seemed to have no reset.
     - major as reported
     - Wording only. RST_N puts the sequencer to sleep, and the changed plan had left it out.
     - sequencer cocotb bench and reset test
   * - R9
     - The macro bench slept only with CLK stopped high.
     - minor
     - A second sleep stops CLK low for 1 us before the last wake and the read of every word.
     - sleep bench (``wake_errors``, ``retention_errors``)
   * - R10
     - Outputs that hold a 1 dip toward 0 at every rising edge while the latch is open onto
       a precharged bitline.
     - minor
     - None. The dip is stated with the outputs' hold time, and ``power_mw`` includes it.
     - macro bench ``power_mw``

The first cut was then read as built (cells, netlists, benches, the read waveforms at ss_cold
and the macro waveforms at ff_hot, fs_hot and ss_cold), and a clean clone's CI was run. These
cases came out of that reading.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The cold wake was not cold. Under ``uic`` the header's gate nodes started at 0 V, so
       both segments conducted at t = 0 and VDDP reached the supply within 0.5 ns. At ss_cold
       the header leaks more than the periphery, so VDDP stayed up through the whole sleep and
       no wake there started from 0 V.
     - serious
     - The sequencer's outputs, the segment gate drivers and the ISO buffers start at their
       reset values by ``.ic`` in every harness. The sleep bench fails unless VDDP is below
       0.1 V at the falling edge that starts the first wake, and prints that level.
     - sleep bench ``cold_vddp_mv`` at every corner
   * - C2
     - CI took 75 to 79 minutes on 8 cores and about 200 CPU-minutes, and five whole-macro runs
       at once ran the machine out of memory.
     - serious
     - The whole-macro work is split into a macro bench (function, power) and a sleep bench
       (wake, retention, sleep current). The read and write benches run on reduced netlists of
       about 2,200 and 900 devices, the whole-macro benches launch their inputs from kit
       buffers (SLEEP from a kit flop) and use device bypass, and ``-j`` comes from the cores
       and the memory at the whole-macro peak. The CI budget is not met (169 to 229
       CPU-minutes and 37 to 42 minutes for the same work on this machine) and stands in
       signoff/pending, with three recorded attempts in doc/ci-cost.md.
     - CI's wall time and CPU minutes in the README
   * - C3
     - The sequencer's five flops stayed clocked in sleep, about 12 uA at ff and 1.98 V from
       the kit's Liberty, over the 10 uA limit with CLK running.
     - serious
     - Two kit clock gates, on CLK and on its inverse, stop the sequencer's clocks while it is
       asleep, and the wake still takes two edges. The sleepclk bench measured 5.6 uA at
       ff_hot before the gates and 2.6 uA after.
     - sleepclk bench at every corner, row ``sleep_current_clock_running`` (at most 10 uA at
       ff_hot), cocotb test with CLK running through sleep
   * - C4
     - Segment 1 has only the low phase to ramp VDDP, and every bench used a 50% duty cycle.
     - major
     - The sleep bench runs a 45% low phase at every corner, so the cold wake at ss_cold and
       the read and write on its ready edge see the short phase. The macro bench runs a 45%
       high phase. The accepted duty cycle is 45% to 55%.
     - sleep bench (``wake_errors``, ``retention_errors``), macro bench (``errors``)
   * - C5
     - Outputs that hold a 1 dip at every rising edge, and no bench measured how soon after CLK
       an output may first move.
     - major
     - None in the circuit. The read bench prints ``output_hold_ns`` at every corner and both
       temperature ends, and the README gives it with the access time.
     - read bench ``output_hold_ns``
   * - C6
     - The previous write's wordline falls at the rising edge while the new data reaches the
       drivers behind slow inverters, and the write bench wrote only one row. With the
       extracted tile the margin was 0.09 ns at ff_hot.
     - major
     - The register's first output inverter is now 1.2 um long (``inv_long``). The write bench
       writes rows 14 and 15 back to back with opposite data and prints ``write_hold_ns``.
     - row ``write_hold`` (at least 0.1 ns) at every corner and both temperature ends
   * - C7
     - The worst sleep corner was fs_hot (2.08 uA at 1.62 V), not ff_hot, and the README called
       the stretch goal met without saying so.
     - minor
     - The README names the worst corner and says that the stretch goal is judged at ff_hot
       only. doc/architecture.md splits the sleep current by where it flows, at ff_hot and
       fs_hot.
     - sleep bench ``sleep_ua`` at every corner
   * - C8
     - Matching in the single-ended read path was not simulated: the keeper case depends on
       the lvt stacks' leakage, the keeper and the sense inverter's trip.
     - major
     - The column bench runs one read column with every stack, footer and cell device its
       own instance, 30 fixed-seed samples at fs_hot and ss_cold and 30 at sf_hot for the
       write. Each figure is held as mean plus or minus three sigma.
     - rows ``column_keeper_margin``, ``column_trip``, ``column_write``
   * - C9
     - The kit's fs corner has slow nfets and fast pfets, and its sf corner the reverse (an
       nfet_01v8 carries 437 uA at fs and 514 uA at sf, 1 um by 0.15 um at 1.8 V and 27 C, a
       pfet_01v8 207 uA and 159 uA). The column rows were placed the other way round: the
       write against its pull-up ran at sf_hot, its easiest mixed corner, and the keeper case
       at fs_hot, where the lvt stacks leak least.
     - major
     - ``column_write`` also runs at fs_hot and ``column_keeper_margin`` also at sf_hot, with
       the reasons corrected. Both corners were already in the column bench's runs.
     - rows ``column_write`` (fs_hot 0.160 ns against 0.119 ns at sf_hot) and
       ``column_keeper_margin`` (sf_hot 592 mV against 395 mV at fs_hot, where the sense
       inverter trips higher), from ``signoff sim`` runs of the column bench at both corners with the corners added
   * - C10
     - The extracted tile couples each write bitline into a read bitline by about 0.8 fF a
       tile, 6.4 fF over a column, or about a fifth of the supply on a 28 fF read bitline. A
       write flips its bitlines while that cycle's reads evaluate, which can slow a read or eat
       into the keeper's margin. Found in the model's column deck, where a same-cycle write moved
       the read timing by up to 15%. The read bench held the write bitlines still.
     - major
     - The read bench keeps the data registers, the WE register and the write drivers of bits
       12 to 15, and every read edge flips their write bitlines in the direction that couples
       against that edge's reads. The bitlines flip about 2 ns after the edge at fs_hot, while
       the reads evaluate. A bitline that must stay high dipped to 1.335 V against a sense trip
       near 0.96 V at fs_hot, 100 C, and no bit read wrong. Access moved by at most 3% per case,
       and the worst access, on the ready edge, by -1%.
     - read bench ``access_ns`` and ``wrong_bits`` at every corner and both temperature ends

The macro was read again as built after the tile, the model and the datasheet landed, ``make``
was run on a fresh clone as a new user would, and a clean clone's CI was run. One reviewer worked
cases through the design as built. These cases came out of that reading, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The sequencer's flops took SLEEP through their clock gates about 0.3 ns after the CLK
       pin at ss_cold, a kit flop's launch came only 0.26 ns later, and the flow's constraint
       gave SLEEP a minimum input delay of 0.2 ns with hold checked at the fast corner only. A
       pipeline flop whose clock leads CLK by 0.26 ns would drop the write launched on a legal
       edge.
     - serious
     - Five kit clock delay buffers (``sky130_fd_sc_hd__clkdlybuf4s50_1``) put SLEEP behind
       the rising-edge clock gate and flops. SLEEP's hold at the pin is -1.039 ns at worst (falling,
       ff_hot, -40 C), the datasheet guarantees -0.90 ns, and the flow's constraint takes that
       as SLEEP's minimum input delay. Its set-up is 3.411 ns (ss_cold). A falling SLEEP goes
       straight to the falling-edge gate and flop and must reach the pin 0.059 ns before CLK
       falls. The kit's delay gate was first used and is kept out, because its model is not
       valid at the ss corner (doc/failures.md). The flow's hold slack is printed at the slow corner too. The whole-macro benches
       launch SLEEP from a kit buffer about 0.85 ns before the edge that must not see it.
     - SLEEP searches of ``make pin-timing`` (doc/pin-timing.md), rows
       ``sequencer_hold_slack`` and ``sequencer_hold_slack_slow``, sleep bench
       ``sleep_lead_ns`` with the wake and retention rows at every corner
   * - S2
     - The slowest read (port B, bit 13, ready edge, 2.545 ns at ss_cold) ran while that
       cycle's write moved WBL in the direction that helps RBLB discharge, and the data and WE
       registers and the bitline latches started from no initial condition.
     - major
     - The registers and bitline latches are preset by ``.ic`` so that every write bitline of
       bits 12 to 15 flips on the ready edge. Rows 14 and 15 hold 0x5FFF and 0xAFFF, and the
       ready edge reads row 15 on both ports while the data go from 0x5000 to 0xA000, so every
       measured read on that edge sees coupling against it. Every read cannot be opposed with
       every bit discharging, so that edge runs 28 of the row's 32 stacks. The tile's discharge
       bench and the column's trip row keep all 32 on. The measurement fails the run if a
       planned flip does not happen.
     - read bench ``access_ns`` and ``wrong_bits`` at every corner and both temperature ends
   * - S3
     - The read bench ran a 50% duty cycle, and at a 4.5 ns low phase segment 1 has about
       0.5 ns to spare at ss_cold before the ready edge, whose read sets the access figure.
     - major
     - The read bench runs a 4.5 ns low phase before the ready edge and 4.5 ns high phases
       after it, in the same runs. On the routed sequencer VDDP reaches 95% 0.53 ns ahead of
       the ready edge at ss_cold, -40 C.
     - read bench at every corner and both temperature ends
   * - S4
     - The column bench's write bitlines never moved during the keeper case, so coupling and
       three sigma of mismatch were never simulated together, and the keeper row did not run
       at ff_hot, its sizing case.
     - major
     - The write driver and the even neighbour's driver flip against the keeper case about
       1 ns after the read wordlines, as on a read edge of the macro, with the drawn tile's
       extracted write-to-read coupling over the 16-row column. The keeper margin fell to
       -3.3 mV at fs_hot. A 3.2 fF coupling between RBLA and RBLB that the extraction does not
       have was taken out, and both sense devices were made twice as wide (doc/failures.md).
       The row runs at ff_hot as well.
     - row ``column_keeper_margin`` at fs_hot, ss_cold, sf_hot and ff_hot
   * - S5
     - The benches simulated the sequencer as Yosys mapped it on the tt Liberty, with no wire
       loads, while the flow resynthesises it, builds a clock tree and repairs timing. READY
       had no load.
     - major
     - ``make netlist`` routes the sequencer and writes the SPICE that every bench includes
       from the routed DEF, with each net's routed capacitance. READY carries 20 fF. ISO now
       falls about 0.95 ns after CLK at tt, through the clock tree and a port buffer, and RCLK
       waits for it on the ready edge, so read access rose by about 0.5 ns.
     - every bench, and the test that the simulated and routed cell lists agree
       (tests/test_sequencer_netlist.py)
   * - S6
     - On a fresh clone ``make`` ran the macro and sleep benches one after the other, printed
       nothing for 40 minutes and stopped with an error, because ``signoff sim --corner tt``
       took the sleep current (0.0064 uA) for a figure without its unit's prefix.
     - serious
     - The sleep bench lists ``sleep_ua`` as printed, and ``make`` runs both benches at once
       and says what it runs, how long each takes and where its logs are.
     - ``make`` at tt on commit a1bd9d0: macro bench 14 minutes, sleep bench 11 minutes, every
       row met
   * - S7
     - A clean clone held to 2 cores took 2 hours 19 minutes, past CI's 120-minute limit.
     - serious
     - See doc/ci-cost.md. The whole-macro benches lost the cycles that no row needed, the
       sleepclk bench runs 155 ns instead of 405 ns, the flow is routed once in the build and
       only timed by its bench, and the whole-macro runs start first.
     - CI's cost in doc/ci-cost.md and in ``ci_budget`` of signoff/pending
   * - S8
     - The second WE-low cycle wrote onto a word that already held the bitlines' data.
       doc/ci-cost.md called the wall time met. The review table named the macro bench for
       figures that the sleep bench makes. The comments on the bit cell's pull-up corner, the
       reset release and the ISO load were wrong.
     - minor
     - The second bubble takes word 12, and each bubbled word is read in the next cycle. The
       records and comments are corrected: the pull-ups are weak for fs_hot, reset is released
       before the first rising edge, and ISO carries about 245 fF.
     - macro bench ``errors`` at every corner

The macro was read again after those repairs landed (the sequencer as routed with its SLEEP
delay, the read bench at 45% duty with its write bitlines preset against the ready-edge reads, the
keeper case with the write aggressor, the wider sense inverter). The reviewer read the sequencer's
RTL, constraints, flow and routed SPICE, the clock, header, column and row-decoder cells, the
read, column and sleep benches with their measurements, and the README and datasheet, and ran
``make netlist`` and one read bench at ss_cold, -40 C. These cases came out of that reading, and
no limit was eased. The last column names the run that shows each case closed, the clean-clone CI
of commit a4e00e5 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At ss_cold, -40 C the read wordlines rose 1.845 ns after CLK on the ready edge and 0.69 to
       0.74 ns on every running edge, so the ready edge read in 3.070 ns and every other edge
       within 1.874 ns. RCLK waited for ISO through the sequencer's clock gate, clock tree, flop
       and port buffer and the header's ISON buffer, which nothing needs.
     - serious
     - The header buffers SEG1_N into SEG1_ON, which gates RCLK, and SEG1_OFF, which drives the
       RWLA, RWLB and FEN holders, so the read clock opens at the falling edge before the ready
       edge. ISO keeps WCLK, the WWL holders and the output NORs (doc/failures.md).
     - read bench ``ready_access_ns``, ``running_access_ns`` and row ``read_ready_edge``
       (at most 1.05) at every corner and both temperature ends
   * - T2
     - With the read clock opened early, ISO must still fall through the output NORs before a
       running read's data reaches them, and the constraints let ISO arrive as late as 7.8 ns.
     - serious
     - ISO's fall has an output delay of 8.45 ns in constraint.sdc (1.55 ns from CLK at the slow
       Liberty corner, scaled from 1.00 ns in the read bench at ss_cold, -40 C, where the
       slowest running read's latch output crosses mid-supply 1.55 ns after CLK and ISO takes
       0.55 ns from the sequencer's pin to the NORs). ISO's flop takes the rising gate's output
       ahead of the clock tree, and the ports are driven without port buffers. ISO now reaches
       10% at the NORs 0.36 ns before the slowest running read's latch output.
     - ``sequencer_flow`` setup slack and violations, read bench row ``read_ready_edge``
   * - T3
     - The cold and warm wakes had no check that no write wordline rises and no output leaves
       0 V while the macro is isolated.
     - major
     - The sleep bench saves every WWL and output. Its measurement fails a run in which a WWL
       rises above 10% of the supply from the sleep edge, or the run's start, until the first
       write's low phase after each wake, or an output stands above 10% from ISO's rise plus
       0.3 ns until each ready edge.
     - sleep bench at every corner (``wake_errors``, ``retention_errors``, and the run itself)
   * - T4
     - A rising write bitline started to move 2.29 to 2.41 ns after CLK at ss_cold, while running
       reads were below 0.6 of the supply by 0.99 to 1.13 ns. On the ready edge a complementary
       write bitline fell during a discharge and helped it, and the edge ran 28 of the row's 32
       stacks. read_post only asked that each flip happen before the next edge.
     - major
     - Both ports read a row of ones on the ready edge, so all 32 stacks of the far row are on,
       with the data raising WBL on every measured bit. read_post prints each opposing case's
       lead and counts the late ones in ``late_flips``. No preset or data makes an opposing
       write bitline lead its read, because the registers' slow outputs that carry the write
       hold move every write bitline after the reads cross mid-supply, by 0.51 ns at least, on the
       ready edge as on running edges. Row ``read_aggressor_in_time`` stays open after three recorded
       attempts (doc/aggressor-timing.md). The coupling bears on the bitlines held high, the
       column bench's keeper case with the write aggressor.
     - read bench ``aggressor_lead_ns`` and ``late_flips`` (open, signoff/pending),
       tests/test_read_post.py on a recorded wave with a late flip, and row
       ``column_keeper_margin``
   * - T5
     - The flow timed CLK at 50% duty, while the datasheet accepts 45% to 55%. The setup row's
       path to SEG1_N had 0.53 ns at the 5 ns half cycle and about 0.03 ns at 4.5 ns.
     - major
     - Every rise-to-fall and fall-to-rise pair carries 0.5 ns more clock uncertainty, for setup
       and hold. The routed setup slack at the slow corner is 0.187 ns after the changes of T2,
       on the path from SLEEP into the falling clock gate.
     - ``sequencer_flow`` rows at the slow and fast corners
   * - T6
     - Word 11 was written on the ready edge after the 1 us sleep and word 7 after the 50 us
       sleep before their retained values were read.
     - minor
     - Each wake's ready edge reads the word it writes, and the read of a word written in the
       same cycle returns its value from before the sleep. A test checks that every word is read
       after each sleep before its next write.
     - sleep bench ``retention_errors`` and ``wake_errors``, tests/test_stimulus.py
   * - T7
     - sleep_post.py and stimulus.py held SLEEP's guaranteed hold as constants, the lead reached
       0.841 ns of the 0.90 ns at ff_hot, and macro_post did not check the lead.
     - minor
     - Both read the guarantee from constraint.sdc through pin_timing's parser. SLEEP's source
       drives a copy of the clock's path (100 ohm into a clkbuf_8 with the CLK pin's load), so
       its lead tracks the clock at every corner, and both whole-macro measurements fail a lead
       over the guarantee.
     - sleep and macro bench ``sleep_lead_ns`` at every corner
   * - T8
     - The datasheet let SLEEP fall up to 4.441 ns after CLK, while the constraints timed only
       2.0 ns. ``make netlist`` stopped on an unset FLOW_HOME. Stale text: four delay cells, and
       56 row holders and 364 fF of ISO load in the model's clock deck.
     - minor
     - SLEEP's maximum input delay is 3.5 ns, which the flow meets at a 4.5 ns high phase, and
       the datasheet and doc/pin-timing.md give that window. The flow script falls back to
       signoff's FLOW_HOME, /opt/orfs/flow, and stops with a message naming FLOW_HOME when that
       holds no flow. The text and the clock deck's loads are corrected.
     - tests/test_sequencer_flow_home.py, ``sequencer_flow``, model bench at every corner

A later reading of the documents against runs outside the project's benches found one more case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The datasheet gave the running clock's sleep share from schematic kit cells as whole, and
       pin set-up without its drive; sharper edges need more write set-up.
     - minor
     - Share marked a lower bound; the drive named.
     - none (documents only)
