* written by benches/generate.py (edit the generator, not this file): energy bench: output loads, stored checkerboard, output latches and the written rows

* output loads, one kit inverter each
Xload0 qn0 q0 vpin 0 sg13g2_inv_1
Xload1 qn1 q1 vpin 0 sg13g2_inv_1
Xload2 qn2 q2 vpin 0 sg13g2_inv_1
Xload3 qn3 q3 vpin 0 sg13g2_inv_1
Xload4 qn4 q4 vpin 0 sg13g2_inv_1
Xload5 qn5 q5 vpin 0 sg13g2_inv_1
Xload6 qn6 q6 vpin 0 sg13g2_inv_1
Xload7 qn7 q7 vpin 0 sg13g2_inv_1
Xload8 qn8 q8 vpin 0 sg13g2_inv_1
Xload9 qn9 q9 vpin 0 sg13g2_inv_1
Xload10 qn10 q10 vpin 0 sg13g2_inv_1
Xload11 qn11 q11 vpin 0 sg13g2_inv_1
Xload12 qn12 q12 vpin 0 sg13g2_inv_1
Xload13 qn13 q13 vpin 0 sg13g2_inv_1
Xload14 qn14 q14 vpin 0 sg13g2_inv_1
Xload15 qn15 q15 vpin 0 sg13g2_inv_1

* output latches hold 0, so that none starts metastable and draws crowbar current
.ic v(q0)=0 v(xmacro.xcol0.xsense.q_n)={vdd} v(q1)=0 v(xmacro.xcol1.xsense.q_n)={vdd} v(q2)=0 v(xmacro.xcol2.xsense.q_n)={vdd} v(q3)=0 v(xmacro.xcol3.xsense.q_n)={vdd} v(q4)=0 v(xmacro.xcol4.xsense.q_n)={vdd} v(q5)=0 v(xmacro.xcol5.xsense.q_n)={vdd} v(q6)=0 v(xmacro.xcol6.xsense.q_n)={vdd} v(q7)=0 v(xmacro.xcol7.xsense.q_n)={vdd} v(q8)=0 v(xmacro.xcol8.xsense.q_n)={vdd} v(q9)=0 v(xmacro.xcol9.xsense.q_n)={vdd} v(q10)=0 v(xmacro.xcol10.xsense.q_n)={vdd} v(q11)=0 v(xmacro.xcol11.xsense.q_n)={vdd} v(q12)=0 v(xmacro.xcol12.xsense.q_n)={vdd} v(q13)=0 v(xmacro.xcol13.xsense.q_n)={vdd} v(q14)=0 v(xmacro.xcol14.xsense.q_n)={vdd} v(q15)=0 v(xmacro.xcol15.xsense.q_n)={vdd}

* checkerboard in every cell
.ic v(xmacro.xcol0.xcell0_q)={0} v(xmacro.xcol1.xcell0_q)={vdd} v(xmacro.xcol2.xcell0_q)={0} v(xmacro.xcol3.xcell0_q)={vdd} v(xmacro.xcol4.xcell0_q)={0} v(xmacro.xcol5.xcell0_q)={vdd} v(xmacro.xcol6.xcell0_q)={0} v(xmacro.xcol7.xcell0_q)={vdd} v(xmacro.xcol8.xcell0_q)={0} v(xmacro.xcol9.xcell0_q)={vdd} v(xmacro.xcol10.xcell0_q)={0} v(xmacro.xcol11.xcell0_q)={vdd} v(xmacro.xcol12.xcell0_q)={0} v(xmacro.xcol13.xcell0_q)={vdd} v(xmacro.xcol14.xcell0_q)={0} v(xmacro.xcol15.xcell0_q)={vdd}
.ic v(xmacro.xcol0.xcell1_q)={vdd} v(xmacro.xcol1.xcell1_q)={0} v(xmacro.xcol2.xcell1_q)={vdd} v(xmacro.xcol3.xcell1_q)={0} v(xmacro.xcol4.xcell1_q)={vdd} v(xmacro.xcol5.xcell1_q)={0} v(xmacro.xcol6.xcell1_q)={vdd} v(xmacro.xcol7.xcell1_q)={0} v(xmacro.xcol8.xcell1_q)={vdd} v(xmacro.xcol9.xcell1_q)={0} v(xmacro.xcol10.xcell1_q)={vdd} v(xmacro.xcol11.xcell1_q)={0} v(xmacro.xcol12.xcell1_q)={vdd} v(xmacro.xcol13.xcell1_q)={0} v(xmacro.xcol14.xcell1_q)={vdd} v(xmacro.xcol15.xcell1_q)={0}
.ic v(xmacro.xcol0.xcell2_q)={0} v(xmacro.xcol1.xcell2_q)={vdd} v(xmacro.xcol2.xcell2_q)={0} v(xmacro.xcol3.xcell2_q)={vdd} v(xmacro.xcol4.xcell2_q)={0} v(xmacro.xcol5.xcell2_q)={vdd} v(xmacro.xcol6.xcell2_q)={0} v(xmacro.xcol7.xcell2_q)={vdd} v(xmacro.xcol8.xcell2_q)={0} v(xmacro.xcol9.xcell2_q)={vdd} v(xmacro.xcol10.xcell2_q)={0} v(xmacro.xcol11.xcell2_q)={vdd} v(xmacro.xcol12.xcell2_q)={0} v(xmacro.xcol13.xcell2_q)={vdd} v(xmacro.xcol14.xcell2_q)={0} v(xmacro.xcol15.xcell2_q)={vdd}
.ic v(xmacro.xcol0.xcell3_q)={vdd} v(xmacro.xcol1.xcell3_q)={0} v(xmacro.xcol2.xcell3_q)={vdd} v(xmacro.xcol3.xcell3_q)={0} v(xmacro.xcol4.xcell3_q)={vdd} v(xmacro.xcol5.xcell3_q)={0} v(xmacro.xcol6.xcell3_q)={vdd} v(xmacro.xcol7.xcell3_q)={0} v(xmacro.xcol8.xcell3_q)={vdd} v(xmacro.xcol9.xcell3_q)={0} v(xmacro.xcol10.xcell3_q)={vdd} v(xmacro.xcol11.xcell3_q)={0} v(xmacro.xcol12.xcell3_q)={vdd} v(xmacro.xcol13.xcell3_q)={0} v(xmacro.xcol14.xcell3_q)={vdd} v(xmacro.xcol15.xcell3_q)={0}
.ic v(xmacro.xcol0.xcell4_q)={0} v(xmacro.xcol1.xcell4_q)={vdd} v(xmacro.xcol2.xcell4_q)={0} v(xmacro.xcol3.xcell4_q)={vdd} v(xmacro.xcol4.xcell4_q)={0} v(xmacro.xcol5.xcell4_q)={vdd} v(xmacro.xcol6.xcell4_q)={0} v(xmacro.xcol7.xcell4_q)={vdd} v(xmacro.xcol8.xcell4_q)={0} v(xmacro.xcol9.xcell4_q)={vdd} v(xmacro.xcol10.xcell4_q)={0} v(xmacro.xcol11.xcell4_q)={vdd} v(xmacro.xcol12.xcell4_q)={0} v(xmacro.xcol13.xcell4_q)={vdd} v(xmacro.xcol14.xcell4_q)={0} v(xmacro.xcol15.xcell4_q)={vdd}
.ic v(xmacro.xcol0.xcell5_q)={vdd} v(xmacro.xcol1.xcell5_q)={0} v(xmacro.xcol2.xcell5_q)={vdd} v(xmacro.xcol3.xcell5_q)={0} v(xmacro.xcol4.xcell5_q)={vdd} v(xmacro.xcol5.xcell5_q)={0} v(xmacro.xcol6.xcell5_q)={vdd} v(xmacro.xcol7.xcell5_q)={0} v(xmacro.xcol8.xcell5_q)={vdd} v(xmacro.xcol9.xcell5_q)={0} v(xmacro.xcol10.xcell5_q)={vdd} v(xmacro.xcol11.xcell5_q)={0} v(xmacro.xcol12.xcell5_q)={vdd} v(xmacro.xcol13.xcell5_q)={0} v(xmacro.xcol14.xcell5_q)={vdd} v(xmacro.xcol15.xcell5_q)={0}
.ic v(xmacro.xcol0.xcell6_q)={0} v(xmacro.xcol1.xcell6_q)={vdd} v(xmacro.xcol2.xcell6_q)={0} v(xmacro.xcol3.xcell6_q)={vdd} v(xmacro.xcol4.xcell6_q)={0} v(xmacro.xcol5.xcell6_q)={vdd} v(xmacro.xcol6.xcell6_q)={0} v(xmacro.xcol7.xcell6_q)={vdd} v(xmacro.xcol8.xcell6_q)={0} v(xmacro.xcol9.xcell6_q)={vdd} v(xmacro.xcol10.xcell6_q)={0} v(xmacro.xcol11.xcell6_q)={vdd} v(xmacro.xcol12.xcell6_q)={0} v(xmacro.xcol13.xcell6_q)={vdd} v(xmacro.xcol14.xcell6_q)={0} v(xmacro.xcol15.xcell6_q)={vdd}
.ic v(xmacro.xcol0.xcell7_q)={vdd} v(xmacro.xcol1.xcell7_q)={0} v(xmacro.xcol2.xcell7_q)={vdd} v(xmacro.xcol3.xcell7_q)={0} v(xmacro.xcol4.xcell7_q)={vdd} v(xmacro.xcol5.xcell7_q)={0} v(xmacro.xcol6.xcell7_q)={vdd} v(xmacro.xcol7.xcell7_q)={0} v(xmacro.xcol8.xcell7_q)={vdd} v(xmacro.xcol9.xcell7_q)={0} v(xmacro.xcol10.xcell7_q)={vdd} v(xmacro.xcol11.xcell7_q)={0} v(xmacro.xcol12.xcell7_q)={vdd} v(xmacro.xcol13.xcell7_q)={0} v(xmacro.xcol14.xcell7_q)={vdd} v(xmacro.xcol15.xcell7_q)={0}
.ic v(xmacro.xcol0.xcell8_q)={0} v(xmacro.xcol1.xcell8_q)={vdd} v(xmacro.xcol2.xcell8_q)={0} v(xmacro.xcol3.xcell8_q)={vdd} v(xmacro.xcol4.xcell8_q)={0} v(xmacro.xcol5.xcell8_q)={vdd} v(xmacro.xcol6.xcell8_q)={0} v(xmacro.xcol7.xcell8_q)={vdd} v(xmacro.xcol8.xcell8_q)={0} v(xmacro.xcol9.xcell8_q)={vdd} v(xmacro.xcol10.xcell8_q)={0} v(xmacro.xcol11.xcell8_q)={vdd} v(xmacro.xcol12.xcell8_q)={0} v(xmacro.xcol13.xcell8_q)={vdd} v(xmacro.xcol14.xcell8_q)={0} v(xmacro.xcol15.xcell8_q)={vdd}
.ic v(xmacro.xcol0.xcell9_q)={vdd} v(xmacro.xcol1.xcell9_q)={0} v(xmacro.xcol2.xcell9_q)={vdd} v(xmacro.xcol3.xcell9_q)={0} v(xmacro.xcol4.xcell9_q)={vdd} v(xmacro.xcol5.xcell9_q)={0} v(xmacro.xcol6.xcell9_q)={vdd} v(xmacro.xcol7.xcell9_q)={0} v(xmacro.xcol8.xcell9_q)={vdd} v(xmacro.xcol9.xcell9_q)={0} v(xmacro.xcol10.xcell9_q)={vdd} v(xmacro.xcol11.xcell9_q)={0} v(xmacro.xcol12.xcell9_q)={vdd} v(xmacro.xcol13.xcell9_q)={0} v(xmacro.xcol14.xcell9_q)={vdd} v(xmacro.xcol15.xcell9_q)={0}
.ic v(xmacro.xcol0.xcell10_q)={0} v(xmacro.xcol1.xcell10_q)={vdd} v(xmacro.xcol2.xcell10_q)={0} v(xmacro.xcol3.xcell10_q)={vdd} v(xmacro.xcol4.xcell10_q)={0} v(xmacro.xcol5.xcell10_q)={vdd} v(xmacro.xcol6.xcell10_q)={0} v(xmacro.xcol7.xcell10_q)={vdd} v(xmacro.xcol8.xcell10_q)={0} v(xmacro.xcol9.xcell10_q)={vdd} v(xmacro.xcol10.xcell10_q)={0} v(xmacro.xcol11.xcell10_q)={vdd} v(xmacro.xcol12.xcell10_q)={0} v(xmacro.xcol13.xcell10_q)={vdd} v(xmacro.xcol14.xcell10_q)={0} v(xmacro.xcol15.xcell10_q)={vdd}
.ic v(xmacro.xcol0.xcell11_q)={vdd} v(xmacro.xcol1.xcell11_q)={0} v(xmacro.xcol2.xcell11_q)={vdd} v(xmacro.xcol3.xcell11_q)={0} v(xmacro.xcol4.xcell11_q)={vdd} v(xmacro.xcol5.xcell11_q)={0} v(xmacro.xcol6.xcell11_q)={vdd} v(xmacro.xcol7.xcell11_q)={0} v(xmacro.xcol8.xcell11_q)={vdd} v(xmacro.xcol9.xcell11_q)={0} v(xmacro.xcol10.xcell11_q)={vdd} v(xmacro.xcol11.xcell11_q)={0} v(xmacro.xcol12.xcell11_q)={vdd} v(xmacro.xcol13.xcell11_q)={0} v(xmacro.xcol14.xcell11_q)={vdd} v(xmacro.xcol15.xcell11_q)={0}
.ic v(xmacro.xcol0.xcell12_q)={0} v(xmacro.xcol1.xcell12_q)={vdd} v(xmacro.xcol2.xcell12_q)={0} v(xmacro.xcol3.xcell12_q)={vdd} v(xmacro.xcol4.xcell12_q)={0} v(xmacro.xcol5.xcell12_q)={vdd} v(xmacro.xcol6.xcell12_q)={0} v(xmacro.xcol7.xcell12_q)={vdd} v(xmacro.xcol8.xcell12_q)={0} v(xmacro.xcol9.xcell12_q)={vdd} v(xmacro.xcol10.xcell12_q)={0} v(xmacro.xcol11.xcell12_q)={vdd} v(xmacro.xcol12.xcell12_q)={0} v(xmacro.xcol13.xcell12_q)={vdd} v(xmacro.xcol14.xcell12_q)={0} v(xmacro.xcol15.xcell12_q)={vdd}
.ic v(xmacro.xcol0.xcell13_q)={vdd} v(xmacro.xcol1.xcell13_q)={0} v(xmacro.xcol2.xcell13_q)={vdd} v(xmacro.xcol3.xcell13_q)={0} v(xmacro.xcol4.xcell13_q)={vdd} v(xmacro.xcol5.xcell13_q)={0} v(xmacro.xcol6.xcell13_q)={vdd} v(xmacro.xcol7.xcell13_q)={0} v(xmacro.xcol8.xcell13_q)={vdd} v(xmacro.xcol9.xcell13_q)={0} v(xmacro.xcol10.xcell13_q)={vdd} v(xmacro.xcol11.xcell13_q)={0} v(xmacro.xcol12.xcell13_q)={vdd} v(xmacro.xcol13.xcell13_q)={0} v(xmacro.xcol14.xcell13_q)={vdd} v(xmacro.xcol15.xcell13_q)={0}
.ic v(xmacro.xcol0.xcell14_q)={0} v(xmacro.xcol1.xcell14_q)={vdd} v(xmacro.xcol2.xcell14_q)={0} v(xmacro.xcol3.xcell14_q)={vdd} v(xmacro.xcol4.xcell14_q)={0} v(xmacro.xcol5.xcell14_q)={vdd} v(xmacro.xcol6.xcell14_q)={0} v(xmacro.xcol7.xcell14_q)={vdd} v(xmacro.xcol8.xcell14_q)={0} v(xmacro.xcol9.xcell14_q)={vdd} v(xmacro.xcol10.xcell14_q)={0} v(xmacro.xcol11.xcell14_q)={vdd} v(xmacro.xcol12.xcell14_q)={0} v(xmacro.xcol13.xcell14_q)={vdd} v(xmacro.xcol14.xcell14_q)={0} v(xmacro.xcol15.xcell14_q)={vdd}
.ic v(xmacro.xcol0.xcell15_q)={vdd} v(xmacro.xcol1.xcell15_q)={0} v(xmacro.xcol2.xcell15_q)={vdd} v(xmacro.xcol3.xcell15_q)={0} v(xmacro.xcol4.xcell15_q)={vdd} v(xmacro.xcol5.xcell15_q)={0} v(xmacro.xcol6.xcell15_q)={vdd} v(xmacro.xcol7.xcell15_q)={0} v(xmacro.xcol8.xcell15_q)={vdd} v(xmacro.xcol9.xcell15_q)={0} v(xmacro.xcol10.xcell15_q)={vdd} v(xmacro.xcol11.xcell15_q)={0} v(xmacro.xcol12.xcell15_q)={vdd} v(xmacro.xcol13.xcell15_q)={0} v(xmacro.xcol14.xcell15_q)={vdd} v(xmacro.xcol15.xcell15_q)={0}
.ic v(xmacro.xcol0.xcell0_qb)={vdd} v(xmacro.xcol1.xcell0_qb)={0} v(xmacro.xcol2.xcell0_qb)={vdd} v(xmacro.xcol3.xcell0_qb)={0} v(xmacro.xcol4.xcell0_qb)={vdd} v(xmacro.xcol5.xcell0_qb)={0} v(xmacro.xcol6.xcell0_qb)={vdd} v(xmacro.xcol7.xcell0_qb)={0} v(xmacro.xcol8.xcell0_qb)={vdd} v(xmacro.xcol9.xcell0_qb)={0} v(xmacro.xcol10.xcell0_qb)={vdd} v(xmacro.xcol11.xcell0_qb)={0} v(xmacro.xcol12.xcell0_qb)={vdd} v(xmacro.xcol13.xcell0_qb)={0} v(xmacro.xcol14.xcell0_qb)={vdd} v(xmacro.xcol15.xcell0_qb)={0}
.ic v(xmacro.xcol0.xcell1_qb)={0} v(xmacro.xcol1.xcell1_qb)={vdd} v(xmacro.xcol2.xcell1_qb)={0} v(xmacro.xcol3.xcell1_qb)={vdd} v(xmacro.xcol4.xcell1_qb)={0} v(xmacro.xcol5.xcell1_qb)={vdd} v(xmacro.xcol6.xcell1_qb)={0} v(xmacro.xcol7.xcell1_qb)={vdd} v(xmacro.xcol8.xcell1_qb)={0} v(xmacro.xcol9.xcell1_qb)={vdd} v(xmacro.xcol10.xcell1_qb)={0} v(xmacro.xcol11.xcell1_qb)={vdd} v(xmacro.xcol12.xcell1_qb)={0} v(xmacro.xcol13.xcell1_qb)={vdd} v(xmacro.xcol14.xcell1_qb)={0} v(xmacro.xcol15.xcell1_qb)={vdd}
.ic v(xmacro.xcol0.xcell2_qb)={vdd} v(xmacro.xcol1.xcell2_qb)={0} v(xmacro.xcol2.xcell2_qb)={vdd} v(xmacro.xcol3.xcell2_qb)={0} v(xmacro.xcol4.xcell2_qb)={vdd} v(xmacro.xcol5.xcell2_qb)={0} v(xmacro.xcol6.xcell2_qb)={vdd} v(xmacro.xcol7.xcell2_qb)={0} v(xmacro.xcol8.xcell2_qb)={vdd} v(xmacro.xcol9.xcell2_qb)={0} v(xmacro.xcol10.xcell2_qb)={vdd} v(xmacro.xcol11.xcell2_qb)={0} v(xmacro.xcol12.xcell2_qb)={vdd} v(xmacro.xcol13.xcell2_qb)={0} v(xmacro.xcol14.xcell2_qb)={vdd} v(xmacro.xcol15.xcell2_qb)={0}
.ic v(xmacro.xcol0.xcell3_qb)={0} v(xmacro.xcol1.xcell3_qb)={vdd} v(xmacro.xcol2.xcell3_qb)={0} v(xmacro.xcol3.xcell3_qb)={vdd} v(xmacro.xcol4.xcell3_qb)={0} v(xmacro.xcol5.xcell3_qb)={vdd} v(xmacro.xcol6.xcell3_qb)={0} v(xmacro.xcol7.xcell3_qb)={vdd} v(xmacro.xcol8.xcell3_qb)={0} v(xmacro.xcol9.xcell3_qb)={vdd} v(xmacro.xcol10.xcell3_qb)={0} v(xmacro.xcol11.xcell3_qb)={vdd} v(xmacro.xcol12.xcell3_qb)={0} v(xmacro.xcol13.xcell3_qb)={vdd} v(xmacro.xcol14.xcell3_qb)={0} v(xmacro.xcol15.xcell3_qb)={vdd}
.ic v(xmacro.xcol0.xcell4_qb)={vdd} v(xmacro.xcol1.xcell4_qb)={0} v(xmacro.xcol2.xcell4_qb)={vdd} v(xmacro.xcol3.xcell4_qb)={0} v(xmacro.xcol4.xcell4_qb)={vdd} v(xmacro.xcol5.xcell4_qb)={0} v(xmacro.xcol6.xcell4_qb)={vdd} v(xmacro.xcol7.xcell4_qb)={0} v(xmacro.xcol8.xcell4_qb)={vdd} v(xmacro.xcol9.xcell4_qb)={0} v(xmacro.xcol10.xcell4_qb)={vdd} v(xmacro.xcol11.xcell4_qb)={0} v(xmacro.xcol12.xcell4_qb)={vdd} v(xmacro.xcol13.xcell4_qb)={0} v(xmacro.xcol14.xcell4_qb)={vdd} v(xmacro.xcol15.xcell4_qb)={0}
.ic v(xmacro.xcol0.xcell5_qb)={0} v(xmacro.xcol1.xcell5_qb)={vdd} v(xmacro.xcol2.xcell5_qb)={0} v(xmacro.xcol3.xcell5_qb)={vdd} v(xmacro.xcol4.xcell5_qb)={0} v(xmacro.xcol5.xcell5_qb)={vdd} v(xmacro.xcol6.xcell5_qb)={0} v(xmacro.xcol7.xcell5_qb)={vdd} v(xmacro.xcol8.xcell5_qb)={0} v(xmacro.xcol9.xcell5_qb)={vdd} v(xmacro.xcol10.xcell5_qb)={0} v(xmacro.xcol11.xcell5_qb)={vdd} v(xmacro.xcol12.xcell5_qb)={0} v(xmacro.xcol13.xcell5_qb)={vdd} v(xmacro.xcol14.xcell5_qb)={0} v(xmacro.xcol15.xcell5_qb)={vdd}
.ic v(xmacro.xcol0.xcell6_qb)={vdd} v(xmacro.xcol1.xcell6_qb)={0} v(xmacro.xcol2.xcell6_qb)={vdd} v(xmacro.xcol3.xcell6_qb)={0} v(xmacro.xcol4.xcell6_qb)={vdd} v(xmacro.xcol5.xcell6_qb)={0} v(xmacro.xcol6.xcell6_qb)={vdd} v(xmacro.xcol7.xcell6_qb)={0} v(xmacro.xcol8.xcell6_qb)={vdd} v(xmacro.xcol9.xcell6_qb)={0} v(xmacro.xcol10.xcell6_qb)={vdd} v(xmacro.xcol11.xcell6_qb)={0} v(xmacro.xcol12.xcell6_qb)={vdd} v(xmacro.xcol13.xcell6_qb)={0} v(xmacro.xcol14.xcell6_qb)={vdd} v(xmacro.xcol15.xcell6_qb)={0}
.ic v(xmacro.xcol0.xcell7_qb)={0} v(xmacro.xcol1.xcell7_qb)={vdd} v(xmacro.xcol2.xcell7_qb)={0} v(xmacro.xcol3.xcell7_qb)={vdd} v(xmacro.xcol4.xcell7_qb)={0} v(xmacro.xcol5.xcell7_qb)={vdd} v(xmacro.xcol6.xcell7_qb)={0} v(xmacro.xcol7.xcell7_qb)={vdd} v(xmacro.xcol8.xcell7_qb)={0} v(xmacro.xcol9.xcell7_qb)={vdd} v(xmacro.xcol10.xcell7_qb)={0} v(xmacro.xcol11.xcell7_qb)={vdd} v(xmacro.xcol12.xcell7_qb)={0} v(xmacro.xcol13.xcell7_qb)={vdd} v(xmacro.xcol14.xcell7_qb)={0} v(xmacro.xcol15.xcell7_qb)={vdd}
.ic v(xmacro.xcol0.xcell8_qb)={vdd} v(xmacro.xcol1.xcell8_qb)={0} v(xmacro.xcol2.xcell8_qb)={vdd} v(xmacro.xcol3.xcell8_qb)={0} v(xmacro.xcol4.xcell8_qb)={vdd} v(xmacro.xcol5.xcell8_qb)={0} v(xmacro.xcol6.xcell8_qb)={vdd} v(xmacro.xcol7.xcell8_qb)={0} v(xmacro.xcol8.xcell8_qb)={vdd} v(xmacro.xcol9.xcell8_qb)={0} v(xmacro.xcol10.xcell8_qb)={vdd} v(xmacro.xcol11.xcell8_qb)={0} v(xmacro.xcol12.xcell8_qb)={vdd} v(xmacro.xcol13.xcell8_qb)={0} v(xmacro.xcol14.xcell8_qb)={vdd} v(xmacro.xcol15.xcell8_qb)={0}
.ic v(xmacro.xcol0.xcell9_qb)={0} v(xmacro.xcol1.xcell9_qb)={vdd} v(xmacro.xcol2.xcell9_qb)={0} v(xmacro.xcol3.xcell9_qb)={vdd} v(xmacro.xcol4.xcell9_qb)={0} v(xmacro.xcol5.xcell9_qb)={vdd} v(xmacro.xcol6.xcell9_qb)={0} v(xmacro.xcol7.xcell9_qb)={vdd} v(xmacro.xcol8.xcell9_qb)={0} v(xmacro.xcol9.xcell9_qb)={vdd} v(xmacro.xcol10.xcell9_qb)={0} v(xmacro.xcol11.xcell9_qb)={vdd} v(xmacro.xcol12.xcell9_qb)={0} v(xmacro.xcol13.xcell9_qb)={vdd} v(xmacro.xcol14.xcell9_qb)={0} v(xmacro.xcol15.xcell9_qb)={vdd}
.ic v(xmacro.xcol0.xcell10_qb)={vdd} v(xmacro.xcol1.xcell10_qb)={0} v(xmacro.xcol2.xcell10_qb)={vdd} v(xmacro.xcol3.xcell10_qb)={0} v(xmacro.xcol4.xcell10_qb)={vdd} v(xmacro.xcol5.xcell10_qb)={0} v(xmacro.xcol6.xcell10_qb)={vdd} v(xmacro.xcol7.xcell10_qb)={0} v(xmacro.xcol8.xcell10_qb)={vdd} v(xmacro.xcol9.xcell10_qb)={0} v(xmacro.xcol10.xcell10_qb)={vdd} v(xmacro.xcol11.xcell10_qb)={0} v(xmacro.xcol12.xcell10_qb)={vdd} v(xmacro.xcol13.xcell10_qb)={0} v(xmacro.xcol14.xcell10_qb)={vdd} v(xmacro.xcol15.xcell10_qb)={0}
.ic v(xmacro.xcol0.xcell11_qb)={0} v(xmacro.xcol1.xcell11_qb)={vdd} v(xmacro.xcol2.xcell11_qb)={0} v(xmacro.xcol3.xcell11_qb)={vdd} v(xmacro.xcol4.xcell11_qb)={0} v(xmacro.xcol5.xcell11_qb)={vdd} v(xmacro.xcol6.xcell11_qb)={0} v(xmacro.xcol7.xcell11_qb)={vdd} v(xmacro.xcol8.xcell11_qb)={0} v(xmacro.xcol9.xcell11_qb)={vdd} v(xmacro.xcol10.xcell11_qb)={0} v(xmacro.xcol11.xcell11_qb)={vdd} v(xmacro.xcol12.xcell11_qb)={0} v(xmacro.xcol13.xcell11_qb)={vdd} v(xmacro.xcol14.xcell11_qb)={0} v(xmacro.xcol15.xcell11_qb)={vdd}
.ic v(xmacro.xcol0.xcell12_qb)={vdd} v(xmacro.xcol1.xcell12_qb)={0} v(xmacro.xcol2.xcell12_qb)={vdd} v(xmacro.xcol3.xcell12_qb)={0} v(xmacro.xcol4.xcell12_qb)={vdd} v(xmacro.xcol5.xcell12_qb)={0} v(xmacro.xcol6.xcell12_qb)={vdd} v(xmacro.xcol7.xcell12_qb)={0} v(xmacro.xcol8.xcell12_qb)={vdd} v(xmacro.xcol9.xcell12_qb)={0} v(xmacro.xcol10.xcell12_qb)={vdd} v(xmacro.xcol11.xcell12_qb)={0} v(xmacro.xcol12.xcell12_qb)={vdd} v(xmacro.xcol13.xcell12_qb)={0} v(xmacro.xcol14.xcell12_qb)={vdd} v(xmacro.xcol15.xcell12_qb)={0}
.ic v(xmacro.xcol0.xcell13_qb)={0} v(xmacro.xcol1.xcell13_qb)={vdd} v(xmacro.xcol2.xcell13_qb)={0} v(xmacro.xcol3.xcell13_qb)={vdd} v(xmacro.xcol4.xcell13_qb)={0} v(xmacro.xcol5.xcell13_qb)={vdd} v(xmacro.xcol6.xcell13_qb)={0} v(xmacro.xcol7.xcell13_qb)={vdd} v(xmacro.xcol8.xcell13_qb)={0} v(xmacro.xcol9.xcell13_qb)={vdd} v(xmacro.xcol10.xcell13_qb)={0} v(xmacro.xcol11.xcell13_qb)={vdd} v(xmacro.xcol12.xcell13_qb)={0} v(xmacro.xcol13.xcell13_qb)={vdd} v(xmacro.xcol14.xcell13_qb)={0} v(xmacro.xcol15.xcell13_qb)={vdd}
.ic v(xmacro.xcol0.xcell14_qb)={vdd} v(xmacro.xcol1.xcell14_qb)={0} v(xmacro.xcol2.xcell14_qb)={vdd} v(xmacro.xcol3.xcell14_qb)={0} v(xmacro.xcol4.xcell14_qb)={vdd} v(xmacro.xcol5.xcell14_qb)={0} v(xmacro.xcol6.xcell14_qb)={vdd} v(xmacro.xcol7.xcell14_qb)={0} v(xmacro.xcol8.xcell14_qb)={vdd} v(xmacro.xcol9.xcell14_qb)={0} v(xmacro.xcol10.xcell14_qb)={vdd} v(xmacro.xcol11.xcell14_qb)={0} v(xmacro.xcol12.xcell14_qb)={vdd} v(xmacro.xcol13.xcell14_qb)={0} v(xmacro.xcol14.xcell14_qb)={vdd} v(xmacro.xcol15.xcell14_qb)={0}
.ic v(xmacro.xcol0.xcell15_qb)={0} v(xmacro.xcol1.xcell15_qb)={vdd} v(xmacro.xcol2.xcell15_qb)={0} v(xmacro.xcol3.xcell15_qb)={vdd} v(xmacro.xcol4.xcell15_qb)={0} v(xmacro.xcol5.xcell15_qb)={vdd} v(xmacro.xcol6.xcell15_qb)={0} v(xmacro.xcol7.xcell15_qb)={vdd} v(xmacro.xcol8.xcell15_qb)={0} v(xmacro.xcol9.xcell15_qb)={vdd} v(xmacro.xcol10.xcell15_qb)={0} v(xmacro.xcol11.xcell15_qb)={vdd} v(xmacro.xcol12.xcell15_qb)={0} v(xmacro.xcol13.xcell15_qb)={vdd} v(xmacro.xcol14.xcell15_qb)={0} v(xmacro.xcol15.xcell15_qb)={vdd}

* the written rows, for measure/energy.py
.save v(xmacro.xcol0.xcell5_q) v(xmacro.xcol1.xcell5_q) v(xmacro.xcol2.xcell5_q) v(xmacro.xcol3.xcell5_q) v(xmacro.xcol4.xcell5_q) v(xmacro.xcol5.xcell5_q) v(xmacro.xcol6.xcell5_q) v(xmacro.xcol7.xcell5_q) v(xmacro.xcol8.xcell5_q) v(xmacro.xcol9.xcell5_q) v(xmacro.xcol10.xcell5_q) v(xmacro.xcol11.xcell5_q) v(xmacro.xcol12.xcell5_q) v(xmacro.xcol13.xcell5_q) v(xmacro.xcol14.xcell5_q) v(xmacro.xcol15.xcell5_q)
.save v(xmacro.xcol0.xcell10_q) v(xmacro.xcol1.xcell10_q) v(xmacro.xcol2.xcell10_q) v(xmacro.xcol3.xcell10_q) v(xmacro.xcol4.xcell10_q) v(xmacro.xcol5.xcell10_q) v(xmacro.xcol6.xcell10_q) v(xmacro.xcol7.xcell10_q) v(xmacro.xcol8.xcell10_q) v(xmacro.xcol9.xcell10_q) v(xmacro.xcol10.xcell10_q) v(xmacro.xcol11.xcell10_q) v(xmacro.xcol12.xcell10_q) v(xmacro.xcol13.xcell10_q) v(xmacro.xcol14.xcell10_q) v(xmacro.xcol15.xcell10_q)
