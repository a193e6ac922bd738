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
