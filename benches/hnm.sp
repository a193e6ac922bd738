hold noise margin of the bit cell

* hold the cell
X1 wwl wbl wblb rwla rbla rwlb rblb vgnd vpwr 0 bitcell
VSUPPLY vpwr 0 {vdd}
VWWL wwl 0 0
VWBL wbl 0 {vdd}
VWBLB wblb 0 {vdd}
VRWLA rwla 0 0
VRWLB rwlb 0 0
VRBLA rbla 0 {vdd}
VRBLB rblb 0 {vdd}
VVGND vgnd 0 0

* force the storage nodes
VFQ fq 0 0
VFQB fqb 0 0
RFQ fq x1.q 1e-3
RFQB fqb x1.qb 1e12

.control
set wr_singlescale
set wr_vecnames

* The dc command cannot read .param values, so the sweep takes the supply source's own value.
let supply = @vsupply[dc]

* sweep Q, read QB
dc vfq 0 $&supply 5m
wrdata hnm_force_q.txt v(x1.q) v(x1.qb)

* sweep QB, read Q
* The resistors are altered in place, so the mismatch draw of this run holds for both curves.
alter rfq 1e12
alter rfqb 1e-3
dc vfqb 0 $&supply 5m
wrdata hnm_force_qb.txt v(x1.q) v(x1.qb)
rusage all
.endc

.end
