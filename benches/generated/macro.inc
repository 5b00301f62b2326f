* written by benches/generate.py (edit the generator, not this file): macro bench: pin buffers, output loads and the stored pattern of the standby start

* address, data and write-enable pins through kit buffers
Xbuffer_a0 a0 bridge_a0 vdd 0 sg13g2_buf_2
Xbuffer_a1 a1 bridge_a1 vdd 0 sg13g2_buf_2
Xbuffer_a2 a2 bridge_a2 vdd 0 sg13g2_buf_2
Xbuffer_a3 a3 bridge_a3 vdd 0 sg13g2_buf_2
Xbuffer_d0 d0 bridge_d0 vdd 0 sg13g2_buf_2
Xbuffer_d1 d1 bridge_d1 vdd 0 sg13g2_buf_2
Xbuffer_d2 d2 bridge_d2 vdd 0 sg13g2_buf_2
Xbuffer_d3 d3 bridge_d3 vdd 0 sg13g2_buf_2
Xbuffer_d4 d4 bridge_d4 vdd 0 sg13g2_buf_2
Xbuffer_d5 d5 bridge_d5 vdd 0 sg13g2_buf_2
Xbuffer_d6 d6 bridge_d6 vdd 0 sg13g2_buf_2
Xbuffer_d7 d7 bridge_d7 vdd 0 sg13g2_buf_2
Xbuffer_d8 d8 bridge_d8 vdd 0 sg13g2_buf_2
Xbuffer_d9 d9 bridge_d9 vdd 0 sg13g2_buf_2
Xbuffer_d10 d10 bridge_d10 vdd 0 sg13g2_buf_2
Xbuffer_d11 d11 bridge_d11 vdd 0 sg13g2_buf_2
Xbuffer_d12 d12 bridge_d12 vdd 0 sg13g2_buf_2
Xbuffer_d13 d13 bridge_d13 vdd 0 sg13g2_buf_2
Xbuffer_d14 d14 bridge_d14 vdd 0 sg13g2_buf_2
Xbuffer_d15 d15 bridge_d15 vdd 0 sg13g2_buf_2
Xbuffer_nsel0 nsel0 bridge_nsel0 vdd 0 sg13g2_buf_2
Xbuffer_nsel1 nsel1 bridge_nsel1 vdd 0 sg13g2_buf_2
Xbuffer_nsel2 nsel2 bridge_nsel2 vdd 0 sg13g2_buf_2
Xbuffer_nsel3 nsel3 bridge_nsel3 vdd 0 sg13g2_buf_2
Xbuffer_nsel4 nsel4 bridge_nsel4 vdd 0 sg13g2_buf_2
Xbuffer_nsel5 nsel5 bridge_nsel5 vdd 0 sg13g2_buf_2
Xbuffer_nsel6 nsel6 bridge_nsel6 vdd 0 sg13g2_buf_2
Xbuffer_nsel7 nsel7 bridge_nsel7 vdd 0 sg13g2_buf_2
Xbuffer_nsel8 nsel8 bridge_nsel8 vdd 0 sg13g2_buf_2
Xbuffer_nsel9 nsel9 bridge_nsel9 vdd 0 sg13g2_buf_2
Xbuffer_nsel10 nsel10 bridge_nsel10 vdd 0 sg13g2_buf_2
Xbuffer_nsel11 nsel11 bridge_nsel11 vdd 0 sg13g2_buf_2
Xbuffer_nsel12 nsel12 bridge_nsel12 vdd 0 sg13g2_buf_2
Xbuffer_nsel13 nsel13 bridge_nsel13 vdd 0 sg13g2_buf_2
Xbuffer_nsel14 nsel14 bridge_nsel14 vdd 0 sg13g2_buf_2
Xbuffer_nsel15 nsel15 bridge_nsel15 vdd 0 sg13g2_buf_2

* one gate on each Q
Xload_q0 load_q0 q0 vdd 0 sg13g2_inv_1
Xload_q1 load_q1 q1 vdd 0 sg13g2_inv_1
Xload_q2 load_q2 q2 vdd 0 sg13g2_inv_1
Xload_q3 load_q3 q3 vdd 0 sg13g2_inv_1
Xload_q4 load_q4 q4 vdd 0 sg13g2_inv_1
Xload_q5 load_q5 q5 vdd 0 sg13g2_inv_1
Xload_q6 load_q6 q6 vdd 0 sg13g2_inv_1
Xload_q7 load_q7 q7 vdd 0 sg13g2_inv_1
Xload_q8 load_q8 q8 vdd 0 sg13g2_inv_1
Xload_q9 load_q9 q9 vdd 0 sg13g2_inv_1
Xload_q10 load_q10 q10 vdd 0 sg13g2_inv_1
Xload_q11 load_q11 q11 vdd 0 sg13g2_inv_1
Xload_q12 load_q12 q12 vdd 0 sg13g2_inv_1
Xload_q13 load_q13 q13 vdd 0 sg13g2_inv_1
Xload_q14 load_q14 q14 vdd 0 sg13g2_inv_1
Xload_q15 load_q15 q15 vdd 0 sg13g2_inv_1

* the inverse checkerboard, high nodes held through the operating point
.ic v(xmacro.xcol0.xcell0_qb)={vdd} v(xmacro.xcol1.xcell0_q)={vdd} v(xmacro.xcol2.xcell0_qb)={vdd} v(xmacro.xcol3.xcell0_q)={vdd} v(xmacro.xcol4.xcell0_qb)={vdd} v(xmacro.xcol5.xcell0_q)={vdd} v(xmacro.xcol6.xcell0_qb)={vdd} v(xmacro.xcol7.xcell0_q)={vdd} v(xmacro.xcol8.xcell0_qb)={vdd} v(xmacro.xcol9.xcell0_q)={vdd} v(xmacro.xcol10.xcell0_qb)={vdd} v(xmacro.xcol11.xcell0_q)={vdd} v(xmacro.xcol12.xcell0_qb)={vdd} v(xmacro.xcol13.xcell0_q)={vdd} v(xmacro.xcol14.xcell0_qb)={vdd} v(xmacro.xcol15.xcell0_q)={vdd}
.ic v(xmacro.xcol0.xcell1_q)={vdd} v(xmacro.xcol1.xcell1_qb)={vdd} v(xmacro.xcol2.xcell1_q)={vdd} v(xmacro.xcol3.xcell1_qb)={vdd} v(xmacro.xcol4.xcell1_q)={vdd} v(xmacro.xcol5.xcell1_qb)={vdd} v(xmacro.xcol6.xcell1_q)={vdd} v(xmacro.xcol7.xcell1_qb)={vdd} v(xmacro.xcol8.xcell1_q)={vdd} v(xmacro.xcol9.xcell1_qb)={vdd} v(xmacro.xcol10.xcell1_q)={vdd} v(xmacro.xcol11.xcell1_qb)={vdd} v(xmacro.xcol12.xcell1_q)={vdd} v(xmacro.xcol13.xcell1_qb)={vdd} v(xmacro.xcol14.xcell1_q)={vdd} v(xmacro.xcol15.xcell1_qb)={vdd}
.ic v(xmacro.xcol0.xcell2_qb)={vdd} v(xmacro.xcol1.xcell2_q)={vdd} v(xmacro.xcol2.xcell2_qb)={vdd} v(xmacro.xcol3.xcell2_q)={vdd} v(xmacro.xcol4.xcell2_qb)={vdd} v(xmacro.xcol5.xcell2_q)={vdd} v(xmacro.xcol6.xcell2_qb)={vdd} v(xmacro.xcol7.xcell2_q)={vdd} v(xmacro.xcol8.xcell2_qb)={vdd} v(xmacro.xcol9.xcell2_q)={vdd} v(xmacro.xcol10.xcell2_qb)={vdd} v(xmacro.xcol11.xcell2_q)={vdd} v(xmacro.xcol12.xcell2_qb)={vdd} v(xmacro.xcol13.xcell2_q)={vdd} v(xmacro.xcol14.xcell2_qb)={vdd} v(xmacro.xcol15.xcell2_q)={vdd}
.ic v(xmacro.xcol0.xcell3_q)={vdd} v(xmacro.xcol1.xcell3_qb)={vdd} v(xmacro.xcol2.xcell3_q)={vdd} v(xmacro.xcol3.xcell3_qb)={vdd} v(xmacro.xcol4.xcell3_q)={vdd} v(xmacro.xcol5.xcell3_qb)={vdd} v(xmacro.xcol6.xcell3_q)={vdd} v(xmacro.xcol7.xcell3_qb)={vdd} v(xmacro.xcol8.xcell3_q)={vdd} v(xmacro.xcol9.xcell3_qb)={vdd} v(xmacro.xcol10.xcell3_q)={vdd} v(xmacro.xcol11.xcell3_qb)={vdd} v(xmacro.xcol12.xcell3_q)={vdd} v(xmacro.xcol13.xcell3_qb)={vdd} v(xmacro.xcol14.xcell3_q)={vdd} v(xmacro.xcol15.xcell3_qb)={vdd}
.ic v(xmacro.xcol0.xcell4_qb)={vdd} v(xmacro.xcol1.xcell4_q)={vdd} v(xmacro.xcol2.xcell4_qb)={vdd} v(xmacro.xcol3.xcell4_q)={vdd} v(xmacro.xcol4.xcell4_qb)={vdd} v(xmacro.xcol5.xcell4_q)={vdd} v(xmacro.xcol6.xcell4_qb)={vdd} v(xmacro.xcol7.xcell4_q)={vdd} v(xmacro.xcol8.xcell4_qb)={vdd} v(xmacro.xcol9.xcell4_q)={vdd} v(xmacro.xcol10.xcell4_qb)={vdd} v(xmacro.xcol11.xcell4_q)={vdd} v(xmacro.xcol12.xcell4_qb)={vdd} v(xmacro.xcol13.xcell4_q)={vdd} v(xmacro.xcol14.xcell4_qb)={vdd} v(xmacro.xcol15.xcell4_q)={vdd}
.ic v(xmacro.xcol0.xcell5_q)={vdd} v(xmacro.xcol1.xcell5_qb)={vdd} v(xmacro.xcol2.xcell5_q)={vdd} v(xmacro.xcol3.xcell5_qb)={vdd} v(xmacro.xcol4.xcell5_q)={vdd} v(xmacro.xcol5.xcell5_qb)={vdd} v(xmacro.xcol6.xcell5_q)={vdd} v(xmacro.xcol7.xcell5_qb)={vdd} v(xmacro.xcol8.xcell5_q)={vdd} v(xmacro.xcol9.xcell5_qb)={vdd} v(xmacro.xcol10.xcell5_q)={vdd} v(xmacro.xcol11.xcell5_qb)={vdd} v(xmacro.xcol12.xcell5_q)={vdd} v(xmacro.xcol13.xcell5_qb)={vdd} v(xmacro.xcol14.xcell5_q)={vdd} v(xmacro.xcol15.xcell5_qb)={vdd}
.ic v(xmacro.xcol0.xcell6_qb)={vdd} v(xmacro.xcol1.xcell6_q)={vdd} v(xmacro.xcol2.xcell6_qb)={vdd} v(xmacro.xcol3.xcell6_q)={vdd} v(xmacro.xcol4.xcell6_qb)={vdd} v(xmacro.xcol5.xcell6_q)={vdd} v(xmacro.xcol6.xcell6_qb)={vdd} v(xmacro.xcol7.xcell6_q)={vdd} v(xmacro.xcol8.xcell6_qb)={vdd} v(xmacro.xcol9.xcell6_q)={vdd} v(xmacro.xcol10.xcell6_qb)={vdd} v(xmacro.xcol11.xcell6_q)={vdd} v(xmacro.xcol12.xcell6_qb)={vdd} v(xmacro.xcol13.xcell6_q)={vdd} v(xmacro.xcol14.xcell6_qb)={vdd} v(xmacro.xcol15.xcell6_q)={vdd}
.ic v(xmacro.xcol0.xcell7_q)={vdd} v(xmacro.xcol1.xcell7_qb)={vdd} v(xmacro.xcol2.xcell7_q)={vdd} v(xmacro.xcol3.xcell7_qb)={vdd} v(xmacro.xcol4.xcell7_q)={vdd} v(xmacro.xcol5.xcell7_qb)={vdd} v(xmacro.xcol6.xcell7_q)={vdd} v(xmacro.xcol7.xcell7_qb)={vdd} v(xmacro.xcol8.xcell7_q)={vdd} v(xmacro.xcol9.xcell7_qb)={vdd} v(xmacro.xcol10.xcell7_q)={vdd} v(xmacro.xcol11.xcell7_qb)={vdd} v(xmacro.xcol12.xcell7_q)={vdd} v(xmacro.xcol13.xcell7_qb)={vdd} v(xmacro.xcol14.xcell7_q)={vdd} v(xmacro.xcol15.xcell7_qb)={vdd}
.ic v(xmacro.xcol0.xcell8_qb)={vdd} v(xmacro.xcol1.xcell8_q)={vdd} v(xmacro.xcol2.xcell8_qb)={vdd} v(xmacro.xcol3.xcell8_q)={vdd} v(xmacro.xcol4.xcell8_qb)={vdd} v(xmacro.xcol5.xcell8_q)={vdd} v(xmacro.xcol6.xcell8_qb)={vdd} v(xmacro.xcol7.xcell8_q)={vdd} v(xmacro.xcol8.xcell8_qb)={vdd} v(xmacro.xcol9.xcell8_q)={vdd} v(xmacro.xcol10.xcell8_qb)={vdd} v(xmacro.xcol11.xcell8_q)={vdd} v(xmacro.xcol12.xcell8_qb)={vdd} v(xmacro.xcol13.xcell8_q)={vdd} v(xmacro.xcol14.xcell8_qb)={vdd} v(xmacro.xcol15.xcell8_q)={vdd}
.ic v(xmacro.xcol0.xcell9_q)={vdd} v(xmacro.xcol1.xcell9_qb)={vdd} v(xmacro.xcol2.xcell9_q)={vdd} v(xmacro.xcol3.xcell9_qb)={vdd} v(xmacro.xcol4.xcell9_q)={vdd} v(xmacro.xcol5.xcell9_qb)={vdd} v(xmacro.xcol6.xcell9_q)={vdd} v(xmacro.xcol7.xcell9_qb)={vdd} v(xmacro.xcol8.xcell9_q)={vdd} v(xmacro.xcol9.xcell9_qb)={vdd} v(xmacro.xcol10.xcell9_q)={vdd} v(xmacro.xcol11.xcell9_qb)={vdd} v(xmacro.xcol12.xcell9_q)={vdd} v(xmacro.xcol13.xcell9_qb)={vdd} v(xmacro.xcol14.xcell9_q)={vdd} v(xmacro.xcol15.xcell9_qb)={vdd}
.ic v(xmacro.xcol0.xcell10_qb)={vdd} v(xmacro.xcol1.xcell10_q)={vdd} v(xmacro.xcol2.xcell10_qb)={vdd} v(xmacro.xcol3.xcell10_q)={vdd} v(xmacro.xcol4.xcell10_qb)={vdd} v(xmacro.xcol5.xcell10_q)={vdd} v(xmacro.xcol6.xcell10_qb)={vdd} v(xmacro.xcol7.xcell10_q)={vdd} v(xmacro.xcol8.xcell10_qb)={vdd} v(xmacro.xcol9.xcell10_q)={vdd} v(xmacro.xcol10.xcell10_qb)={vdd} v(xmacro.xcol11.xcell10_q)={vdd} v(xmacro.xcol12.xcell10_qb)={vdd} v(xmacro.xcol13.xcell10_q)={vdd} v(xmacro.xcol14.xcell10_qb)={vdd} v(xmacro.xcol15.xcell10_q)={vdd}
.ic v(xmacro.xcol0.xcell11_q)={vdd} v(xmacro.xcol1.xcell11_qb)={vdd} v(xmacro.xcol2.xcell11_q)={vdd} v(xmacro.xcol3.xcell11_qb)={vdd} v(xmacro.xcol4.xcell11_q)={vdd} v(xmacro.xcol5.xcell11_qb)={vdd} v(xmacro.xcol6.xcell11_q)={vdd} v(xmacro.xcol7.xcell11_qb)={vdd} v(xmacro.xcol8.xcell11_q)={vdd} v(xmacro.xcol9.xcell11_qb)={vdd} v(xmacro.xcol10.xcell11_q)={vdd} v(xmacro.xcol11.xcell11_qb)={vdd} v(xmacro.xcol12.xcell11_q)={vdd} v(xmacro.xcol13.xcell11_qb)={vdd} v(xmacro.xcol14.xcell11_q)={vdd} v(xmacro.xcol15.xcell11_qb)={vdd}
.ic v(xmacro.xcol0.xcell12_qb)={vdd} v(xmacro.xcol1.xcell12_q)={vdd} v(xmacro.xcol2.xcell12_qb)={vdd} v(xmacro.xcol3.xcell12_q)={vdd} v(xmacro.xcol4.xcell12_qb)={vdd} v(xmacro.xcol5.xcell12_q)={vdd} v(xmacro.xcol6.xcell12_qb)={vdd} v(xmacro.xcol7.xcell12_q)={vdd} v(xmacro.xcol8.xcell12_qb)={vdd} v(xmacro.xcol9.xcell12_q)={vdd} v(xmacro.xcol10.xcell12_qb)={vdd} v(xmacro.xcol11.xcell12_q)={vdd} v(xmacro.xcol12.xcell12_qb)={vdd} v(xmacro.xcol13.xcell12_q)={vdd} v(xmacro.xcol14.xcell12_qb)={vdd} v(xmacro.xcol15.xcell12_q)={vdd}
.ic v(xmacro.xcol0.xcell13_q)={vdd} v(xmacro.xcol1.xcell13_qb)={vdd} v(xmacro.xcol2.xcell13_q)={vdd} v(xmacro.xcol3.xcell13_qb)={vdd} v(xmacro.xcol4.xcell13_q)={vdd} v(xmacro.xcol5.xcell13_qb)={vdd} v(xmacro.xcol6.xcell13_q)={vdd} v(xmacro.xcol7.xcell13_qb)={vdd} v(xmacro.xcol8.xcell13_q)={vdd} v(xmacro.xcol9.xcell13_qb)={vdd} v(xmacro.xcol10.xcell13_q)={vdd} v(xmacro.xcol11.xcell13_qb)={vdd} v(xmacro.xcol12.xcell13_q)={vdd} v(xmacro.xcol13.xcell13_qb)={vdd} v(xmacro.xcol14.xcell13_q)={vdd} v(xmacro.xcol15.xcell13_qb)={vdd}
.ic v(xmacro.xcol0.xcell14_qb)={vdd} v(xmacro.xcol1.xcell14_q)={vdd} v(xmacro.xcol2.xcell14_qb)={vdd} v(xmacro.xcol3.xcell14_q)={vdd} v(xmacro.xcol4.xcell14_qb)={vdd} v(xmacro.xcol5.xcell14_q)={vdd} v(xmacro.xcol6.xcell14_qb)={vdd} v(xmacro.xcol7.xcell14_q)={vdd} v(xmacro.xcol8.xcell14_qb)={vdd} v(xmacro.xcol9.xcell14_q)={vdd} v(xmacro.xcol10.xcell14_qb)={vdd} v(xmacro.xcol11.xcell14_q)={vdd} v(xmacro.xcol12.xcell14_qb)={vdd} v(xmacro.xcol13.xcell14_q)={vdd} v(xmacro.xcol14.xcell14_qb)={vdd} v(xmacro.xcol15.xcell14_q)={vdd}
.ic v(xmacro.xcol0.xcell15_q)={vdd} v(xmacro.xcol1.xcell15_qb)={vdd} v(xmacro.xcol2.xcell15_q)={vdd} v(xmacro.xcol3.xcell15_qb)={vdd} v(xmacro.xcol4.xcell15_q)={vdd} v(xmacro.xcol5.xcell15_qb)={vdd} v(xmacro.xcol6.xcell15_q)={vdd} v(xmacro.xcol7.xcell15_qb)={vdd} v(xmacro.xcol8.xcell15_q)={vdd} v(xmacro.xcol9.xcell15_qb)={vdd} v(xmacro.xcol10.xcell15_q)={vdd} v(xmacro.xcol11.xcell15_qb)={vdd} v(xmacro.xcol12.xcell15_q)={vdd} v(xmacro.xcol13.xcell15_qb)={vdd} v(xmacro.xcol14.xcell15_q)={vdd} v(xmacro.xcol15.xcell15_qb)={vdd}
