* 2-to-4 predecode of one address pair, with an extra enable
.subckt dec_pre A0 A0B A1 A1B EN P0 P1 P2 P3 VDDP VSS
* four row gates and 10 um of wire on each output, about 15 fF
XN0 A0B A1B EN P0_N VDDP VSS nand3_1
XI0 P0_N P0 VDDP VSS inv_2
XN1 A0 A1B EN P1_N VDDP VSS nand3_1
XI1 P1_N P1 VDDP VSS inv_2
XN2 A0B A1 EN P2_N VDDP VSS nand3_1
XI2 P2_N P2 VDDP VSS inv_2
XN3 A0 A1 EN P3_N VDDP VSS nand3_1
XI3 P3_N P3 VDDP VSS inv_2
.ends
