* written by benches/generate.py (edit the generator, not this file): read bench: the rest of the selected row, each cell its own mismatch sample
Xrow1 vdd vdd wl15 row1_q row1_qb vdd 0 0 bitcell
Xrow2 vdd vdd wl15 row2_q row2_qb vdd 0 0 bitcell
Xrow3 vdd vdd wl15 row3_q row3_qb vdd 0 0 bitcell
Xrow4 vdd vdd wl15 row4_q row4_qb vdd 0 0 bitcell
Xrow5 vdd vdd wl15 row5_q row5_qb vdd 0 0 bitcell
Xrow6 vdd vdd wl15 row6_q row6_qb vdd 0 0 bitcell
Xrow7 vdd vdd wl15 row7_q row7_qb vdd 0 0 bitcell
Xrow8 vdd vdd wl15 row8_q row8_qb vdd 0 0 bitcell
Xrow9 vdd vdd wl15 row9_q row9_qb vdd 0 0 bitcell
Xrow10 vdd vdd wl15 row10_q row10_qb vdd 0 0 bitcell
Xrow11 vdd vdd wl15 row11_q row11_qb vdd 0 0 bitcell
Xrow12 vdd vdd wl15 row12_q row12_qb vdd 0 0 bitcell
Xrow13 vdd vdd wl15 row13_q row13_qb vdd 0 0 bitcell
Xrow14 vdd vdd wl15 row14_q row14_qb vdd 0 0 bitcell
Xrow15 vdd vdd wl15 row15_q row15_qb vdd 0 0 bitcell
.ic v(row1_q)=0 v(row2_q)=0 v(row3_q)=0 v(row4_q)=0 v(row5_q)=0 v(row6_q)=0 v(row7_q)=0 v(row8_q)=0 v(row9_q)=0 v(row10_q)=0 v(row11_q)=0 v(row12_q)=0 v(row13_q)=0 v(row14_q)=0 v(row15_q)=0
