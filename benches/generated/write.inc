* written by benches/generate.py (edit the generator, not this file): write bench: the rest of the word, the column's stored ones and the saved cells

* the other 15 columns of row 15, written with the rest of the word
Xn1 wl15 pre_n d_word nsel_word rel bit_en vdd vddp 0 neighbour
Xn2 wl15 pre_n d_word nsel_word rel bit_en vdd vddp 0 neighbour
Xn3 wl15 pre_n d_word nsel_word rel bit_en vdd vddp 0 neighbour
Xn4 wl15 pre_n d_word nsel_word rel bit_en vdd vddp 0 neighbour
Xn5 wl15 pre_n d_word nsel_word rel bit_en vdd vddp 0 neighbour
Xn6 wl15 pre_n d_word nsel_word rel bit_en vdd vddp 0 neighbour
Xn7 wl15 pre_n d_word nsel_word rel bit_en vdd vddp 0 neighbour
Xn8 wl15 pre_n d_word nsel_word rel bit_en vdd vddp 0 neighbour
Xn9 wl15 pre_n d_word nsel_word rel bit_en vdd vddp 0 neighbour
Xn10 wl15 pre_n d_word nsel_word rel bit_en vdd vddp 0 neighbour
Xn11 wl15 pre_n d_word nsel_word rel bit_en vdd vddp 0 neighbour
Xn12 wl15 pre_n d_word nsel_word rel bit_en vdd vddp 0 neighbour
Xn13 wl15 pre_n d_word nsel_word rel bit_en vdd vddp 0 neighbour
Xn14 wl15 pre_n d_word nsel_word rel bit_en vdd vddp 0 neighbour
Xn15 wl15 pre_n d_word nsel_word rel bit_en vdd vddp 0 neighbour

* every cell of the written column holds 1, every neighbour 0
.ic v(xcol.xcell0_q)={vdd} v(xcol.xcell1_q)={vdd} v(xcol.xcell2_q)={vdd} v(xcol.xcell3_q)={vdd} v(xcol.xcell4_q)={vdd} v(xcol.xcell5_q)={vdd} v(xcol.xcell6_q)={vdd} v(xcol.xcell7_q)={vdd} v(xcol.xcell8_q)={vdd} v(xcol.xcell9_q)={vdd} v(xcol.xcell10_q)={vdd} v(xcol.xcell11_q)={vdd} v(xcol.xcell12_q)={vdd} v(xcol.xcell13_q)={vdd} v(xcol.xcell14_q)={vdd} v(xcol.xcell15_q)={vdd}
.ic v(xcol.xcell0_qb)=0 v(xcol.xcell1_qb)=0 v(xcol.xcell2_qb)=0 v(xcol.xcell3_qb)=0 v(xcol.xcell4_qb)=0 v(xcol.xcell5_qb)=0 v(xcol.xcell6_qb)=0 v(xcol.xcell7_qb)=0 v(xcol.xcell8_qb)=0 v(xcol.xcell9_qb)=0 v(xcol.xcell10_qb)=0 v(xcol.xcell11_qb)=0 v(xcol.xcell12_qb)=0 v(xcol.xcell13_qb)=0 v(xcol.xcell14_qb)=0 v(xcol.xcell15_qb)=0
.ic v(xn1.q)=0 v(xn2.q)=0 v(xn3.q)=0 v(xn4.q)=0 v(xn5.q)=0 v(xn6.q)=0 v(xn7.q)=0 v(xn8.q)=0 v(xn9.q)=0 v(xn10.q)=0 v(xn11.q)=0 v(xn12.q)=0 v(xn13.q)=0 v(xn14.q)=0 v(xn15.q)=0
.ic v(xn1.qb)={vdd} v(xn2.qb)={vdd} v(xn3.qb)={vdd} v(xn4.qb)={vdd} v(xn5.qb)={vdd} v(xn6.qb)={vdd} v(xn7.qb)={vdd} v(xn8.qb)={vdd} v(xn9.qb)={vdd} v(xn10.qb)={vdd} v(xn11.qb)={vdd} v(xn12.qb)={vdd} v(xn13.qb)={vdd} v(xn14.qb)={vdd} v(xn15.qb)={vdd}

* unselected cells and neighbours, for measure/write.py
.save v(xcol.xcell0_q) v(xcol.xcell0_qb) v(xcol.xcell1_q) v(xcol.xcell1_qb) v(xcol.xcell2_q) v(xcol.xcell2_qb) v(xcol.xcell3_q) v(xcol.xcell3_qb) v(xcol.xcell4_q) v(xcol.xcell4_qb) v(xcol.xcell5_q) v(xcol.xcell5_qb) v(xcol.xcell6_q) v(xcol.xcell6_qb) v(xcol.xcell7_q) v(xcol.xcell7_qb) v(xcol.xcell8_q) v(xcol.xcell8_qb) v(xcol.xcell9_q) v(xcol.xcell9_qb) v(xcol.xcell10_q) v(xcol.xcell10_qb) v(xcol.xcell11_q) v(xcol.xcell11_qb) v(xcol.xcell12_q) v(xcol.xcell12_qb) v(xcol.xcell13_q) v(xcol.xcell13_qb) v(xcol.xcell14_q) v(xcol.xcell14_qb)
.save v(xn1.q) v(xn1.qb) v(xn2.q) v(xn2.qb) v(xn3.q) v(xn3.qb) v(xn4.q) v(xn4.qb) v(xn5.q) v(xn5.qb) v(xn6.q) v(xn6.qb) v(xn7.q) v(xn7.qb) v(xn8.q) v(xn8.qb) v(xn9.q) v(xn9.qb) v(xn10.q) v(xn10.qb) v(xn11.q) v(xn11.qb) v(xn12.q) v(xn12.qb) v(xn13.q) v(xn13.qb) v(xn14.q) v(xn14.qb) v(xn15.q) v(xn15.qb)
