rionblsram read SNM, hold margin and write trip bench

Vdd vdd 0 {vdd}

* read condition, bit lines held at the precharge level
Xcell vdd vdd vdd q qb vdd 0 0 bitcell

* storage-node forcing, one node at a time
Vq fq 0 0
Rq fq q 1e12
Vqb fqb 0 0
Rqb fqb qb 1e12

* standby column: 16 cells on one footer, wordlines low, bit lines at the supply
Xstandby0 vdd vdd 0 standby0_q standby0_qb vdd vssa 0 bitcell
Xstandby1 vdd vdd 0 standby1_q standby1_qb vdd vssa 0 bitcell
Xstandby2 vdd vdd 0 standby2_q standby2_qb vdd vssa 0 bitcell
Xstandby3 vdd vdd 0 standby3_q standby3_qb vdd vssa 0 bitcell
Xstandby4 vdd vdd 0 standby4_q standby4_qb vdd vssa 0 bitcell
Xstandby5 vdd vdd 0 standby5_q standby5_qb vdd vssa 0 bitcell
Xstandby6 vdd vdd 0 standby6_q standby6_qb vdd vssa 0 bitcell
Xstandby7 vdd vdd 0 standby7_q standby7_qb vdd vssa 0 bitcell
Xstandby8 vdd vdd 0 standby8_q standby8_qb vdd vssa 0 bitcell
Xstandby9 vdd vdd 0 standby9_q standby9_qb vdd vssa 0 bitcell
Xstandby10 vdd vdd 0 standby10_q standby10_qb vdd vssa 0 bitcell
Xstandby11 vdd vdd 0 standby11_q standby11_qb vdd vssa 0 bitcell
Xstandby12 vdd vdd 0 standby12_q standby12_qb vdd vssa 0 bitcell
Xstandby13 vdd vdd 0 standby13_q standby13_qb vdd vssa 0 bitcell
Xstandby14 vdd vdd 0 standby14_q standby14_qb vdd vssa 0 bitcell
Xstandby15 vdd vdd 0 standby15_q standby15_qb vdd vssa 0 bitcell
Xfooter vssa 0 0 array_footer
.ic v(standby0_qb)={vdd} v(standby1_q)={vdd} v(standby2_qb)={vdd} v(standby3_q)={vdd} v(standby4_qb)={vdd} v(standby5_q)={vdd} v(standby6_qb)={vdd} v(standby7_q)={vdd} v(standby8_qb)={vdd} v(standby9_q)={vdd} v(standby10_qb)={vdd} v(standby11_q)={vdd} v(standby12_qb)={vdd} v(standby13_q)={vdd} v(standby14_qb)={vdd} v(standby15_q)={vdd}

* hold condition, the cell on a copy of the settled VSSA
Xhold vdd vdd 0 hold_q hold_qb vdd hold_ground 0 bitcell
Vhold_ground hold_ground 0 0
Vhold_q fhold_q 0 0
Rhold_q fhold_q hold_q 1e12
Vhold_qb fhold_qb 0 0
Rhold_qb fhold_qb hold_qb 1e12

* Write condition, wordline high, BLB at the supply and BL ramped down from the supply.
* The ramp is a slow transient from a held 1, since an operating point with a nodeset
* settled one mismatch sample at its metastable point.
Xwrite write_bl vdd vdd write_q write_qb vdd 0 0 bitcell
Vwrite_bl write_bl 0 pwl(0 {vdd} 100n -0.4)
.ic v(write_q)={vdd}

.control
set wr_singlescale
set wr_vecnames
let vmax = @vdd[dc]

* butterfly at read
* Steps of 5 mV move the margins by 0.1 mV at most against 2 mV (tt), in 60 % of the analysis time;
* steps of 10 mV move them by 0.35 mV at most against 5 mV (tt, ss, nominal) and save an eighth of the run.
alter Rq 1
dc Vq 0 $&vmax 10m
wrdata snm_q.dat v(q) v(qb)
alter Rq 1e12
alter Rqb 1
dc Vqb 0 $&vmax 10m
wrdata snm_qb.dat v(q) v(qb)
alter Rqb 1e12

* Solve the standby column with its high nodes held, then ramp the write cell's bit line.
* VSSA is taken from the operating point, the DC solution of standby at this corner and
* supply, since real settling takes milliseconds at cold. The drift over the 100 ns shows
* that the point is a rest state and not a metastable one.
tran 0.2n 100n
let last = length(time) - 1
let vssa_settled = v(vssa)[0]
let hold_vssa_mv = vssa_settled * 1e3
let hold_vssa_drift_mv = (v(vssa)[last] - v(vssa)[0]) * 1e3
print hold_vssa_mv hold_vssa_drift_mv
wrdata write_trip.dat v(write_bl) v(write_q) v(write_qb)

* butterfly at hold
alter Vhold_ground dc = vssa_settled
alter Rhold_q 1
dc Vhold_q 0 $&vmax 10m
wrdata hold_q.dat v(hold_q) v(hold_qb) v(hold_ground)
alter Rhold_q 1e12
alter Rhold_qb 1
dc Vhold_qb 0 $&vmax 10m
wrdata hold_qb.dat v(hold_q) v(hold_qb) v(hold_ground)
.endc
.end
