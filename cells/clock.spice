* clock tree
.subckt clock CLK SEG1_ON ISON CKL CKLB RCLK WCLK OCLK OCLKB PCH_N VDDP VSS

* first stage at the pin
XI0 CLK CLKB0 VDDP VSS inv_3

* register and latch clocks
* CKLB is taken straight from the pin and CKL from the first stage, so the latches and the
* registers' masters close within about 0.15 ns of the pin at tt. With the slow input stage of
* each latch this gives a hold time of 0 ns at the pin against a kit flop on the same clock.
* 21 flops and 8 latches, about 140 fF with wire on each phase
XCKLB CLK CKLB VDDP VSS inv_8
XCKL CLKB0 CKL VDDP VSS inv_8

* read wordline clock, high phase, held off while segment 1 is off
* 32 row gates and 60 um of wire, about 120 fF
XRN CLK SEG1_ON RCLK_N VDDP VSS nand2_2
XRD RCLK_N RCLK VDDP VSS inv_8

* write wordline clock, low phase, held off by ISO
* 16 row gates and wire, about 60 fF
XWN CLKB0 ISON WCLK_N VDDP VSS nand2_1
XWD WCLK_N WCLK VDDP VSS inv_6

* output latch clocks, transparent in the high phase
* 32 latches, about 60 fF each phase with wire
XO1 CLKB0 OCLK VDDP VSS inv_3
XO2 OCLK OCLKB VDDP VSS inv_3

* precharge clock
* Precharge turns off straight from the pin, ahead of the wordlines, but turns on only
* after OCLK has closed the output latches, so no latch sees a rising bitline.
XPN CLK OCLK PCH VDDP VSS nor2_1
XPD PCH PCH_N VDDP VSS inv_6

* clock wires
CCKL CKL VSS 60f
CCKLB CKLB VSS 60f
CRCLK RCLK VSS 60f
CWCLK WCLK VSS 30f
COCLK OCLK VSS 30f
COCLKB OCLKB VSS 30f
CPCH_N PCH_N VSS 50f
.ends
