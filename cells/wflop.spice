* write register, loads on the rising edge
.subckt wflop D Q QN CKL CKLB VDDP VSS
* slow input stage for the hold time
XIN D DN VDDP VSS inv_slow
XTM DN M CKLB CKL VDDP VSS tgate
XMI M M2 VDDP VSS inv_1
XMF M2 M CKL CKLB VDDP VSS cinv
XTS M2 S CKL CKLB VDDP VSS tgate
XSI S SB VDDP VSS inv_1
XSF SB S CKLB CKL VDDP VSS cinv
* slow outputs
* They delay new data and address until the previous write wordline has fallen.
XQ SB Q VDDP VSS inv_long
XQN Q QN VDDP VSS inv_slow
CM M VSS 0.5f
CS S VSS 0.5f
.ends
