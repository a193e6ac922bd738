* one row's drivers
.subckt dec_row PLA PHA PLB PHB PLW PHW RCLK WCLK ISO SEG1_OFF RWLA RWLB FEN WWL VDDP VSS
* clocked row selects, active low
XSA PLA PHA RCLK SELA_N VDDP VSS nand3_2
XSB PLB PHB RCLK SELB_N VDDP VSS nand3_2
XSW PLW PHW WCLK SELW_N VDDP VSS nand3_2

* wordline drivers
* about 25 fF of access gates and wire on a read wordline
XDA SELA_N RWLA VDDP VSS inv_3
XDB SELB_N RWLB VDDP VSS inv_3
* 32 write-pair gates and wire, about 40 fF
XDW SELW_N WWL VDDP VSS inv_4

* footer enable, on while either port reads the row
* four 3 um footer gates and wire, about 25 fF
XFEN SELA_N SELB_N FEN VDDP VSS nand2_2

* holders on VDD, so the lines stay low while VDDP is down
* The read lines are released with segment 1, the write line with ISO.
XHRWLA RWLA SEG1_OFF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHRWLB RWLB SEG1_OFF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHFEN FEN SEG1_OFF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHWWL WWL ISO VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* local wire
CSELA_N SELA_N VSS 1f
CSELB_N SELB_N VSS 1f
CSELW_N SELW_N VSS 1f
.ends
