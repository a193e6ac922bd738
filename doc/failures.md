# Design failures

Each failure met while the macro was built, with its cause and its fix.

## Gate length parameter named `ln`
The first core run stopped with "Expression err: ln". The inverter's length parameters were called `ln` and `lp`, and `ln` is ngspice's natural logarithm, so every expression that used it failed. The parameters are now `nlen` and `plen`.

## Tiles without a subcircuit name
ngspice reported "unknown subckt" for every tile of the array, because the array's tile instances had lost the subcircuit name on their last continuation line. Each instance line now ends in `tile`.

## Shared gate file not found by the cells
signoff reported that the clock block had no `.subckt inv`. A cell may only use subcircuits of its own file, of another listed cell or of the kit, and the gates were in one unlisted file. Each gate is now a cell of its own (`inv`, `nand2`, `nand3`, `nor2`, `tgate`, `cinv`).

## Parameterised gates made set-up six times slower
The first whole-core run spent about 7 minutes in ngspice's set-up. 2,560 transistors set up in 26 s as fixed-size inverters but in 152 s as inverters with size parameters (`inv wn=... wp=...`), because every parameterised instance is expanded on its own. The gates are now fixed-size cells (`inv_1` to `inv_8`, `inv_slow`, `nand2_1`, `nand2_2`, `nand3_1`, `nand3_2`, `nor2_1`), and the core sets up in about 80 s.

## Operating point dominated the run
A 30 ns run of the core spent 440 s of its 524 s in the operating point, in gmin stepping through the 512 preset storage nodes. The benches now start with `uic` from their `.ic` values, which is also the power-up that the cold wake needs, and use KLU, which factors the matrix about 15 times faster than the default solver.

## Read address raced through the latch at tt
The first core run read mostly 0xFFFF. The latch clock CKLB was two heavily loaded stages behind the pin, and the latch closed about 0.5 ns after the CLK pin, while a kit flop on the same clock changed the address 0.35 ns after it. The new address passed, the old row's wordline rose for 0.3 ns, and its discharged bitline could not be restored, because the keeper had already turned off. CKLB now comes straight from the pin through `inv_8`, CKL from the first stage, and every latch and register has a slow input inverter (`inv_slow`). The read bench then read every bit right. Its figure of 1.09 ns at tt came from the array with the broken supply described below and is not used.

## Preset cells held a 1 at 1.6 V
In the first write bench every write failed, and every stored 1 sat at 1.61 V. Under `uic` the macro's VDD node, behind the bench's 0.5 ohm source resistor, started at 0 V while the preset storage nodes started at 1.8 V, so each pull-up's drain junction was forward-biased for the first picoseconds. The harness now gives VDD an initial condition at the supply value.

## Array supply turned into a parameter
Every stored 1 still sat near 1.6 V after the initial-condition fix, every write left its 1 lower than the last, and cells without a preset stayed at 0 V on both nodes. ngspice's expanded listing showed the cells' pull-ups on a node named `xdut.xcore.{vdd}`. signoff defines the parameter `vdd`, and ngspice's HSPICE mode read the net VDD in the core's long array instance line as that parameter, so the array got a floating local node for its supply. Moving VDD within the line did not help. The always-on supply is now VPWR in every netlist and bench, and `tests/test_netlists.py` fails on any net named vdd. The first read figure (1.09 ns) came from the array in this state and is not used.

## The cold wake was not cold
Every wake that the benches checked started with VDDP near the supply. Under `uic` every node without an initial condition starts at 0 V, so the header's segment gates started low, both segments conducted at t = 0, and VDDP reached the supply within 0.5 ns with a spike of 100 to 230 mA. At ss_cold the header leaks more than the periphery, so VDDP then stayed up through the whole sleep. The harnesses now start the sequencer's outputs, the segment gate drivers and the ISO buffers at their reset values, and the sleep bench fails unless VDDP is below 0.1 V at the falling edge that starts the first wake.

## Cell presets lost with the extracted tile
Once the tile was simulated from its extraction, the whole-macro runs stopped at once with ".ic syntax error". The extraction is flat and names a cell's storage node `xc0_1_q` where the schematic had `xc0_1.q`, and signoff renames probes only in the deck's top level, not in the array's nested instances. The stimulus generator now writes the extracted names for every cell inside a tile.

## Write hold of 0.09 ns at ff_hot
With the extracted tile, the next write's bitlines moved 0.09 ns after the previous write wordline fell at ff_hot, against a floor of 0.1 ns. The register's first output inverter sets when a write driver's pull-down turns on. It is now `inv_long`, with 1.2 um gates in place of 0.8 um, which gives 0.25 ns there and adds 9 ps to the write.

## Reduced read bench read fast
The first reduced read bench stood in for 24 read columns with a precharge device and capacitance. It drew 2.2 mA from VDDP at a read edge where the whole periphery draws 5.5 to 5.9 mA, so VDDP drooped less and access read 4 to 6% fast. The bench now has every read column, and its figures are within 3% of the whole-periphery deck or above it.

## Negative setup slack from the clock gates
With the stock clock tree settings, the routed sequencer missed setup by 0.328 ns at the slow corner. The tree builder treated each clock gate as a sink with insertion delay and put about 1 ns of buffers on the falling-edge branch, which left too little of the half cycle for SEG1_N. The flow now sets `CTS_ARGS` to build the tree without insertion delay or dummy loads.

## Write bitline kicked below ground
After a write followed by a cycle with WE low, the low write bitline sat at -0.2 V for the whole sleep. Once WEN fell, nothing held the low side of the pair, and the falling WEN and data gates of the driver's pull-down stack kicked it below ground through their gate-drain capacitance. Every unselected cell's write device on that bitline then saw 0.2 V of gate drive. Each write driver now has a cross-coupled pair of minimum nfets that holds the low bitline at VSS, and write time and write hold moved by less than 2%.

## Stop and resume disturbed the preset array
The sleep bench first timed its phases apart with `stop when` and `resume`. With the stop in the run, one word written on the ready edge came back wrong after the sleep in bits that its power-up value had, a different subset in each run, and the stopped-clock sleep drew 25 to 51 uA at tt. The same deck without the stop kept every bit from the write to the end of the run at tt. The flipped bits were always among those where the word's power-up value differs from the written one, which points to the resume re-applying part of the initial conditions. The whole-macro benches now run their transient in one piece and report the run's cost with `rusage` at the end.

## Wake lost to a hold race on SLEEP
In the first clean-clone CI of the split benches, the sleep bench lost the cold wake at ss_cold and fs_hot. There the bench's SLEEP, which a kit buffer drove just after each rising edge, rose 0.3 ns after the ready edge, while the sequencer's flops, clocked through its new clock gates, sampled it later still and took it as already high. A kit flop on the bench clock, as a pipeline launches SLEEP, gives the flops 0.26 ns of margin at ss_cold, so SLEEP comes from a kit flop in every bench. The wake windows of the measurement also end half a period after the ready edge, because READY now comes up to 1 ns after it.

## Sequencer state lost with long time steps
With a TMAX of 500 ns through the 50 us stopped-clock sleep, READY rose 8.5 us into the sleep at fs_hot, and the next wake read every word wrong. No clock edge reached the sequencer then, and the same deck with a TMAX of 50 ns kept the sequencer asleep and every word through the run. The sleep bench keeps a TMAX of 50 ns, which costs about a minute a run.

## Mixed corners taken the wrong way round
The column rows were placed on the belief that the kit's fs corner has fast nfets. It has slow ones: a 1 um by 0.15 um nfet_01v8 carries 437 uA at fs and 514 uA at sf (1.8 V, 27 C), and a pfet_01v8 207 uA and 159 uA. The write against its pull-up therefore ran only at its easiest mixed corner, and the keeper case at the corner where the lvt stacks leak least. The write row now also runs at fs_hot (0.160 ns) and the keeper row at sf_hot (592 mV), and the design review's C9 records the case.

## Model's wordline stage ended too early
With the wordline stage timed to RWL at half the supply, the model's bitline stage came out 20 to 24% short at every corner, because the read stack is still turning on while RWL rises and draws little current until it is near the top. The stage now ends at the centre of the rise of the stack's current, and the bitline stage takes the stack's current averaged over the swing.

## Sequencer leakage deck started between states
The sleep model's sequencer deck first started from an operating point. At ss and 100 C one of the sequencer's latches settled between its states and drew about 5 uA. The deck now starts from 0 V with a reset pulse, as the whole-macro benches do, and the model checks that the sequencer's outputs are at their sleep levels before it takes the current.

## Damped trapezoidal rule lost VDDP's slow decay
To save iterations, the sleep bench was moved from Gear to the trapezoidal rule with a little damping (xmu 0.45). It gave Gear's figures at fs_hot, ff_hot and ss_cold with a fifth fewer iterations, but in CI at tt VDDP ended the 50 us sleep at 1.804 V against Gear's 1.713 V and was still moving 5.4 mV a microsecond, so the measurement refused the sleep as unsettled. With 50 ns steps the damped rule does not follow the slow decay of VDDP. The sleep bench is back on Gear (doc/ci-cost.md).

## Keeper margin lost to write-bitline coupling
With the write drivers flipping their bitlines against the keeper case, as a write of the same cycle can, the column bench's keeper margin fell from 395 mV to -3.3 mV at fs_hot (mean minus three sigma of 30 samples). The extracted tile couples an even bit's WBLB into the odd bit's RBLA by 0.95 fF a tile and each WBL into its own RBLA by 0.27 fF, so a held-high bitline dips about 0.45 V while it floats on its weak keeper, and the sense trip's own mismatch (42 mV of sigma) took the rest. The column bench also carried 3.2 fF between RBLA and RBLB that the extraction does not have, and it was taken out (34 mV at fs_hot, 5.6 mV at ss_cold). Both sense devices are now twice as wide, at the same ratio, which cuts the trip's mismatch by about a factor of 1.4, and the margin is 228 mV at ss_cold and 180 mV at fs_hot in `signoff sim` runs of the column bench, for 0.01 to 0.02 ns more to the trip. A keeper of 0.4 um length alone gave 21 mV and 63 mV.

## Clock tree ahead of the clock gates
On the first routed sequencer the stock clock tree put three clkbuf_8 on CLK ahead of both clock gates. They switch at every edge while the macro sleeps with CLK running, and the sleepclk bench read 16.1 uA at tt against the 10 uA limit. The tree is now built on the rising gate's output only, so CLK drives both gates directly, and the figure is back to 2.01 uA at tt.

## Delay cells ahead of the falling-edge gate
The first SLEEP delay put four kit delay gates (sky130_fd_sc_hd__dlygate4sd3_1) ahead of both clock gates. The kit's slow Liberty gives each about 0.94 ns, so STA charged the falling SLEEP almost 4 ns against its half cycle and the routed setup slack was -1.83 ns at the slow corner. Only the rising-edge gate and flops take the delayed SLEEP now. The falling-edge gate and flop take it from the pin, whose set-up is then timed against CLK falling.

## Delay gate outside its model's range at the ss corner
In the first clean-clone CI with the routed sequencer, the whole macro drew 0.109 uA asleep at ss_cold, against 0.006 uA at tt, and the sleep model's sequencer deck 0.187 uA. Each delay gate drew 18 nA. Its 0.5 um long pfet_01v8_hvt falls in a model bin whose Dsub and Pclm come out negative at the ss corner, at every temperature. ngspice stops on that with its model checks on, and signoff's runs turn the checks off, so the gate was simulated with impossible parameters: it leaked and took 0.29 ns at ss, -40 C, against 0.39 ns at tt and 0.94 ns in the kit's Liberty. SLEEP's set-up at ss_cold was therefore optimistic. The delay is now five kit clock delay buffers (sky130_fd_sc_hd__clkdlybuf4s50_1), whose devices pass the model checks at every corner, and the flow may not use the delay gate for its hold buffers either.

## Ready-edge read held back by ISO
The read wordline clock was gated by ISON, so on the ready edge RCLK waited for ISO to fall, through the sequencer's clock gate, clock tree, flop and port buffer and then the header's ISON buffer. At ss_cold, -40 C the read wordlines rose 1.845 ns after CLK on the ready edge against 0.69 to 0.74 ns on every running edge, and the ready edge read in 3.070 ns against 1.874 ns. Nothing needs that wait, because RCLK is low anyway while CLK is low and SEG1_N reports segment 1 on half a cycle before the ready edge. The header now buffers SEG1_N into SEG1_ON for the read clock NAND and SEG1_OFF for the RWLA, RWLB and FEN holders, and ISO keeps only the write clock, the write wordline holders and the output NORs. In a `signoff sim` of the read bench at ss_cold the read wordlines then rose 0.705 ns after CLK on the ready edge and access fell to 1.852 ns, set by a running edge.
