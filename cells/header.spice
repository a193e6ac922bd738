* power header
.subckt header SEG1_N SEG2_N ISO_IN ISO ISON SEG1_ON SEG1_OFF VPWR VDDP VSS

* Junction geometry counts 0.29 um of unshared diffusion on each side of every finger.
* Both segments are pfet_01v8_hvt at L 0.15 to hold the sleep current down. At ff_hot it leaks
* about 20 pA/um at full drain bias, against 90 nA/um for pfet_01v8 at L 0.15. pfet_01v8 needs
* L 0.2 to leak as little, and then gives 11% less drive at ss_cold.
* Keep the fingers at 7 um, because the hvt model at ff loses up to half its drive at W 4 to 5 um.

* segment 1 gate driver
* minimum inverter, it only drives the slewing stage
XA1N G1B SEG1_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XA1P G1B SEG1_N VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W 2 slews G1 down in about 1.5 ns at ss_cold to limit inrush. W 3 reaches 95% 0.55 ns sooner
* at ss_cold but raises the ff_hot inrush peak by 15%.
XB1N G1 G1B VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* turn-off speed does not matter, because isolation is logical
XB1P G1 G1B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* segment 1
* 120 x 7 um brings VDDP to 95% in 3.4 ns at ss_cold against 39 pF and 5 mA
XSEG1 VDDP G1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=7 L=0.15 m=120 ad=2.03 as=2.03 pd=14.58 ps=14.58

* segment 2 gate driver
XA2N G2B SEG2_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XA2P G2B SEG2_N VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VDDP is near 95% when segment 2 turns on, so its gate needs no slewing
XB2N G2 G2B VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2P G2 G2B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* segment 2
* 80 x 7 um holds the droop at later clock edges to that at the ready edge, where segment 2
* is still turning on
XSEG2 VDDP G2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=7 L=0.15 m=80 ad=2.03 as=2.03 pd=14.58 ps=14.58

* isolation buffers
* predriver into the ISO stage
XI1N ISOB ISO_IN VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XI1P ISOB ISO_IN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ISO carries about 230 fF, the 100 fF wire and the gates of 48 holders and 32 output NORs.
* Its edges take 0.20 ns rising and 0.25 ns falling at tt (10% to 90%, sleep bench).
XI2N ISO ISOB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI2P ISO ISOB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=7 L=0.15 m=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
* ISON drives only the write clock NAND, and its edges into 30 fF stay under 0.22 ns
XI3N ISON ISO_IN VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XI3P ISON ISO_IN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* segment 1's state for the read side
* The read wordline clock opens and the read-side holders let go as soon as segment 1 is on,
* half a cycle before ISO falls, so the ready edge reads as fast as a running edge.
* SEG1_ON drives the read clock NAND and 100 um of wire, about 25 fF.
XS1N SEG1_ON SEG1_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XS1P SEG1_ON SEG1_N VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* SEG1_OFF drives the 48 RWLA, RWLB and FEN holders and the decoder's wire, about 55 fF. It has
* half a cycle to move either way, so it is sized for sleep leakage rather than speed.
XS2N SEG1_OFF SEG1_ON VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XS2P SEG1_OFF SEG1_ON VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VDDP decoupling
* 160 x 5 x 4 um gives 26 pF at full VDDP, for a droop of 61 mV at ss_cold on a 4.5 pC edge.
* At L 4 the channel RC is far below the 0.3 ns edge, and L 2 gave the same droop.
XDEC VSS VDDP VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=4 m=160 ad=1.45 as=1.45 pd=10.58 ps=10.58

* estimated wire loads
* VDDP bus of the header and its decoupling, about 2.5 mm at 0.2 fF/um
CWP VDDP VSS 0.5p
* segment 1 gate, about 150 um of met1 and poly at 0.2 fF/um
CWG1 G1 VSS 30f
* segment 2 gate, about 100 um
CWG2 G2 VSS 20f
.ends
