* regfile macro

.include netlist/core.spice

.subckt regfile CLK RA0 RA1 RA2 RA3 RB0 RB1 RB2 RB3 WA0 WA1 WA2 WA3 WE D0 D1 D2
+ D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 QA0 QA1 QA2
+ QA3 QA4 QA5 QA6 QA7 QA8 QA9 QA10 QA11 QA12 QA13 QA14 QA15 QB0 QB1 QB2
+ QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15 SLEEP RST_N READY
+ VPWR VSS

* sequencer on VDD
XSEQ CLK RST_N SLEEP SEG1_N SEG2_N ISO_SEQ READY VPWR VSS sequencer

* header and isolation buffers
XHDR SEG1_N SEG2_N ISO_SEQ ISO ISON SEG1_ON SEG1_OFF VPWR VDDP VSS header

* periphery and array
XCORE CLK RA0 RA1 RA2 RA3 RB0 RB1 RB2 RB3 WA0 WA1 WA2 WA3 WE D0 D1 D2
+ D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 QA0 QA1 QA2
+ QA3 QA4 QA5 QA6 QA7 QA8 QA9 QA10 QA11 QA12 QA13 QA14 QA15 QB0 QB1 QB2
+ QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15 ISO ISON SEG1_ON SEG1_OFF VPWR
+ VDDP VSS
+ core

* isolation wire across the periphery
CISO ISO VSS 100f

* segment 1's state, to the clock block and along the decoder
CSEG1_ON SEG1_ON VSS 20f
CSEG1_OFF SEG1_OFF VSS 20f
.ends
