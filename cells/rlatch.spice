* read address latch, transparent while CLK is low
.subckt rlatch D Q QB CKL CKLB VDDP VSS
* slow input stage, the delay that holds the address past the closing clock
XIN D DN VDDP VSS inv_slow
XTG DN X CKLB CKL VDDP VSS tgate
XST X Q VDDP VSS inv_2
XFB Q X CKL CKLB VDDP VSS cinv
XOB Q QB VDDP VSS inv_2
CX X VSS 0.5f
.ends
