rionblsram read SNM bench

* read condition, bit lines held at the precharge level
Vdd vdd 0 {vdd}
Xcell vdd vdd vdd q qb vdd 0 0 bitcell

* storage-node forcing, one node at a time
Vq fq 0 0
Rq fq q 1e12
Vqb fqb 0 0
Rqb fqb qb 1e12

.control
set wr_singlescale
set wr_vecnames
let vmax = @vdd[dc]
alter Rq 1
dc Vq 0 $&vmax 2m
wrdata snm_q.dat v(q) v(qb)
alter Rq 1e12
alter Rqb 1
dc Vqb 0 $&vmax 2m
wrdata snm_qb.dat v(q) v(qb)
.endc
.end
