rionblsram standby leakage bench

.include ../spice/rionblsram.spice

* supplies, macro and pin drivers apart
Vdd vdd 0 {vdd}
Vpin vpin 0 {vdd}
Vhigh high 0 {vdd}

* pins as the sequencer leaves them in standby: STBY and PRE_N high, the rest low
Xbuf_stby stby high vpin 0 sg13g2_buf_4
Xbuf_pre pre_n high vpin 0 sg13g2_buf_4
Xbuf_wlen wlen 0 vpin 0 sg13g2_buf_4
Xbuf_we we 0 vpin 0 sg13g2_buf_4
Xbuf_assist assist 0 vpin 0 sg13g2_buf_4
Xbuf_sae sae 0 vpin 0 sg13g2_buf_4
Xbuf_nsel nsel 0 vpin 0 sg13g2_buf_4
Xbuf_a0 a0 0 vpin 0 sg13g2_buf_4
Xbuf_a1 a1 0 vpin 0 sg13g2_buf_4
Xbuf_a2 a2 0 vpin 0 sg13g2_buf_4
Xbuf_a3 a3 0 vpin 0 sg13g2_buf_4
Xbuf_d0 d0 0 vpin 0 sg13g2_buf_4
Xbuf_d1 d1 0 vpin 0 sg13g2_buf_4
Xbuf_d2 d2 0 vpin 0 sg13g2_buf_4
Xbuf_d3 d3 0 vpin 0 sg13g2_buf_4
Xbuf_d4 d4 0 vpin 0 sg13g2_buf_4
Xbuf_d5 d5 0 vpin 0 sg13g2_buf_4
Xbuf_d6 d6 0 vpin 0 sg13g2_buf_4
Xbuf_d7 d7 0 vpin 0 sg13g2_buf_4
Xbuf_d8 d8 0 vpin 0 sg13g2_buf_4
Xbuf_d9 d9 0 vpin 0 sg13g2_buf_4
Xbuf_d10 d10 0 vpin 0 sg13g2_buf_4
Xbuf_d11 d11 0 vpin 0 sg13g2_buf_4
Xbuf_d12 d12 0 vpin 0 sg13g2_buf_4
Xbuf_d13 d13 0 vpin 0 sg13g2_buf_4
Xbuf_d14 d14 0 vpin 0 sg13g2_buf_4
Xbuf_d15 d15 0 vpin 0 sg13g2_buf_4

Xmacro a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ nsel nsel nsel nsel nsel nsel nsel nsel nsel nsel nsel nsel nsel nsel nsel nsel
+ we assist wlen pre_n sae stby q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 rionblsram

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

* Hold the high node of every cell through the operating point, checkerboard. Nodesets
* alone let the solver settle all 256 cells at their metastable point.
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

* Hold the rails near their settled levels through the operating point as well: with
* the storage nodes held alone, an operating point of a mismatch sample ran for minutes
* in gmin stepping. The transient then lets VSSA and VDDP settle, which takes about
* 0.5 us at ff 85 C, and the drift printed shows how far they still move.
.ic v(xmacro.xcol0.vssa)=0.33 v(xmacro.xcol1.vssa)=0.33 v(xmacro.xcol2.vssa)=0.33 v(xmacro.xcol3.vssa)=0.33 v(xmacro.xcol4.vssa)=0.33 v(xmacro.xcol5.vssa)=0.33 v(xmacro.xcol6.vssa)=0.33 v(xmacro.xcol7.vssa)=0.33
.ic v(xmacro.xcol8.vssa)=0.33 v(xmacro.xcol9.vssa)=0.33 v(xmacro.xcol10.vssa)=0.33 v(xmacro.xcol11.vssa)=0.33 v(xmacro.xcol12.vssa)=0.33 v(xmacro.xcol13.vssa)=0.33 v(xmacro.xcol14.vssa)=0.33 v(xmacro.xcol15.vssa)=0.33 v(xmacro.vddp)=0.016

.control
save i(vdd) v(vdd) v(xmacro.vddp) v(xmacro.xcol0.vssa) v(xmacro.xcol1.vssa) v(xmacro.xcol2.vssa) v(xmacro.xcol3.vssa) v(xmacro.xcol4.vssa) v(xmacro.xcol5.vssa) v(xmacro.xcol6.vssa) v(xmacro.xcol7.vssa) v(xmacro.xcol8.vssa) v(xmacro.xcol9.vssa) v(xmacro.xcol10.vssa) v(xmacro.xcol11.vssa) v(xmacro.xcol12.vssa) v(xmacro.xcol13.vssa) v(xmacro.xcol14.vssa) v(xmacro.xcol15.vssa)
* The periphery's share is the current through the header, which feeds VDDP, and
* through the switch's own drivers on VDD. The columns are extracted, so their devices
* can't be probed, and the columns' share is the rest of the supply current.
save @n.xmacro.xswitch.xmheader.nsg13_lv_pmos[ids] @n.xmacro.xswitch.xmstby_p.nsg13_lv_pmos[ids] @n.xmacro.xswitch.xmgate_p.nsg13_lv_pmos[ids]
save v(xmacro.xcol0.xcell0_qb) v(xmacro.xcol1.xcell0_q) v(xmacro.xcol2.xcell0_qb) v(xmacro.xcol3.xcell0_q) v(xmacro.xcol4.xcell0_qb) v(xmacro.xcol5.xcell0_q) v(xmacro.xcol6.xcell0_qb) v(xmacro.xcol7.xcell0_q)
save v(xmacro.xcol8.xcell0_qb) v(xmacro.xcol9.xcell0_q) v(xmacro.xcol10.xcell0_qb) v(xmacro.xcol11.xcell0_q) v(xmacro.xcol12.xcell0_qb) v(xmacro.xcol13.xcell0_q) v(xmacro.xcol14.xcell0_qb) v(xmacro.xcol15.xcell0_q)
save v(xmacro.xcol0.xcell1_q) v(xmacro.xcol1.xcell1_qb) v(xmacro.xcol2.xcell1_q) v(xmacro.xcol3.xcell1_qb) v(xmacro.xcol4.xcell1_q) v(xmacro.xcol5.xcell1_qb) v(xmacro.xcol6.xcell1_q) v(xmacro.xcol7.xcell1_qb)
save v(xmacro.xcol8.xcell1_q) v(xmacro.xcol9.xcell1_qb) v(xmacro.xcol10.xcell1_q) v(xmacro.xcol11.xcell1_qb) v(xmacro.xcol12.xcell1_q) v(xmacro.xcol13.xcell1_qb) v(xmacro.xcol14.xcell1_q) v(xmacro.xcol15.xcell1_qb)
save v(xmacro.xcol0.xcell2_qb) v(xmacro.xcol1.xcell2_q) v(xmacro.xcol2.xcell2_qb) v(xmacro.xcol3.xcell2_q) v(xmacro.xcol4.xcell2_qb) v(xmacro.xcol5.xcell2_q) v(xmacro.xcol6.xcell2_qb) v(xmacro.xcol7.xcell2_q)
save v(xmacro.xcol8.xcell2_qb) v(xmacro.xcol9.xcell2_q) v(xmacro.xcol10.xcell2_qb) v(xmacro.xcol11.xcell2_q) v(xmacro.xcol12.xcell2_qb) v(xmacro.xcol13.xcell2_q) v(xmacro.xcol14.xcell2_qb) v(xmacro.xcol15.xcell2_q)
save v(xmacro.xcol0.xcell3_q) v(xmacro.xcol1.xcell3_qb) v(xmacro.xcol2.xcell3_q) v(xmacro.xcol3.xcell3_qb) v(xmacro.xcol4.xcell3_q) v(xmacro.xcol5.xcell3_qb) v(xmacro.xcol6.xcell3_q) v(xmacro.xcol7.xcell3_qb)
save v(xmacro.xcol8.xcell3_q) v(xmacro.xcol9.xcell3_qb) v(xmacro.xcol10.xcell3_q) v(xmacro.xcol11.xcell3_qb) v(xmacro.xcol12.xcell3_q) v(xmacro.xcol13.xcell3_qb) v(xmacro.xcol14.xcell3_q) v(xmacro.xcol15.xcell3_qb)
save v(xmacro.xcol0.xcell4_qb) v(xmacro.xcol1.xcell4_q) v(xmacro.xcol2.xcell4_qb) v(xmacro.xcol3.xcell4_q) v(xmacro.xcol4.xcell4_qb) v(xmacro.xcol5.xcell4_q) v(xmacro.xcol6.xcell4_qb) v(xmacro.xcol7.xcell4_q)
save v(xmacro.xcol8.xcell4_qb) v(xmacro.xcol9.xcell4_q) v(xmacro.xcol10.xcell4_qb) v(xmacro.xcol11.xcell4_q) v(xmacro.xcol12.xcell4_qb) v(xmacro.xcol13.xcell4_q) v(xmacro.xcol14.xcell4_qb) v(xmacro.xcol15.xcell4_q)
save v(xmacro.xcol0.xcell5_q) v(xmacro.xcol1.xcell5_qb) v(xmacro.xcol2.xcell5_q) v(xmacro.xcol3.xcell5_qb) v(xmacro.xcol4.xcell5_q) v(xmacro.xcol5.xcell5_qb) v(xmacro.xcol6.xcell5_q) v(xmacro.xcol7.xcell5_qb)
save v(xmacro.xcol8.xcell5_q) v(xmacro.xcol9.xcell5_qb) v(xmacro.xcol10.xcell5_q) v(xmacro.xcol11.xcell5_qb) v(xmacro.xcol12.xcell5_q) v(xmacro.xcol13.xcell5_qb) v(xmacro.xcol14.xcell5_q) v(xmacro.xcol15.xcell5_qb)
save v(xmacro.xcol0.xcell6_qb) v(xmacro.xcol1.xcell6_q) v(xmacro.xcol2.xcell6_qb) v(xmacro.xcol3.xcell6_q) v(xmacro.xcol4.xcell6_qb) v(xmacro.xcol5.xcell6_q) v(xmacro.xcol6.xcell6_qb) v(xmacro.xcol7.xcell6_q)
save v(xmacro.xcol8.xcell6_qb) v(xmacro.xcol9.xcell6_q) v(xmacro.xcol10.xcell6_qb) v(xmacro.xcol11.xcell6_q) v(xmacro.xcol12.xcell6_qb) v(xmacro.xcol13.xcell6_q) v(xmacro.xcol14.xcell6_qb) v(xmacro.xcol15.xcell6_q)
save v(xmacro.xcol0.xcell7_q) v(xmacro.xcol1.xcell7_qb) v(xmacro.xcol2.xcell7_q) v(xmacro.xcol3.xcell7_qb) v(xmacro.xcol4.xcell7_q) v(xmacro.xcol5.xcell7_qb) v(xmacro.xcol6.xcell7_q) v(xmacro.xcol7.xcell7_qb)
save v(xmacro.xcol8.xcell7_q) v(xmacro.xcol9.xcell7_qb) v(xmacro.xcol10.xcell7_q) v(xmacro.xcol11.xcell7_qb) v(xmacro.xcol12.xcell7_q) v(xmacro.xcol13.xcell7_qb) v(xmacro.xcol14.xcell7_q) v(xmacro.xcol15.xcell7_qb)
save v(xmacro.xcol0.xcell8_qb) v(xmacro.xcol1.xcell8_q) v(xmacro.xcol2.xcell8_qb) v(xmacro.xcol3.xcell8_q) v(xmacro.xcol4.xcell8_qb) v(xmacro.xcol5.xcell8_q) v(xmacro.xcol6.xcell8_qb) v(xmacro.xcol7.xcell8_q)
save v(xmacro.xcol8.xcell8_qb) v(xmacro.xcol9.xcell8_q) v(xmacro.xcol10.xcell8_qb) v(xmacro.xcol11.xcell8_q) v(xmacro.xcol12.xcell8_qb) v(xmacro.xcol13.xcell8_q) v(xmacro.xcol14.xcell8_qb) v(xmacro.xcol15.xcell8_q)
save v(xmacro.xcol0.xcell9_q) v(xmacro.xcol1.xcell9_qb) v(xmacro.xcol2.xcell9_q) v(xmacro.xcol3.xcell9_qb) v(xmacro.xcol4.xcell9_q) v(xmacro.xcol5.xcell9_qb) v(xmacro.xcol6.xcell9_q) v(xmacro.xcol7.xcell9_qb)
save v(xmacro.xcol8.xcell9_q) v(xmacro.xcol9.xcell9_qb) v(xmacro.xcol10.xcell9_q) v(xmacro.xcol11.xcell9_qb) v(xmacro.xcol12.xcell9_q) v(xmacro.xcol13.xcell9_qb) v(xmacro.xcol14.xcell9_q) v(xmacro.xcol15.xcell9_qb)
save v(xmacro.xcol0.xcell10_qb) v(xmacro.xcol1.xcell10_q) v(xmacro.xcol2.xcell10_qb) v(xmacro.xcol3.xcell10_q) v(xmacro.xcol4.xcell10_qb) v(xmacro.xcol5.xcell10_q) v(xmacro.xcol6.xcell10_qb) v(xmacro.xcol7.xcell10_q)
save v(xmacro.xcol8.xcell10_qb) v(xmacro.xcol9.xcell10_q) v(xmacro.xcol10.xcell10_qb) v(xmacro.xcol11.xcell10_q) v(xmacro.xcol12.xcell10_qb) v(xmacro.xcol13.xcell10_q) v(xmacro.xcol14.xcell10_qb) v(xmacro.xcol15.xcell10_q)
save v(xmacro.xcol0.xcell11_q) v(xmacro.xcol1.xcell11_qb) v(xmacro.xcol2.xcell11_q) v(xmacro.xcol3.xcell11_qb) v(xmacro.xcol4.xcell11_q) v(xmacro.xcol5.xcell11_qb) v(xmacro.xcol6.xcell11_q) v(xmacro.xcol7.xcell11_qb)
save v(xmacro.xcol8.xcell11_q) v(xmacro.xcol9.xcell11_qb) v(xmacro.xcol10.xcell11_q) v(xmacro.xcol11.xcell11_qb) v(xmacro.xcol12.xcell11_q) v(xmacro.xcol13.xcell11_qb) v(xmacro.xcol14.xcell11_q) v(xmacro.xcol15.xcell11_qb)
save v(xmacro.xcol0.xcell12_qb) v(xmacro.xcol1.xcell12_q) v(xmacro.xcol2.xcell12_qb) v(xmacro.xcol3.xcell12_q) v(xmacro.xcol4.xcell12_qb) v(xmacro.xcol5.xcell12_q) v(xmacro.xcol6.xcell12_qb) v(xmacro.xcol7.xcell12_q)
save v(xmacro.xcol8.xcell12_qb) v(xmacro.xcol9.xcell12_q) v(xmacro.xcol10.xcell12_qb) v(xmacro.xcol11.xcell12_q) v(xmacro.xcol12.xcell12_qb) v(xmacro.xcol13.xcell12_q) v(xmacro.xcol14.xcell12_qb) v(xmacro.xcol15.xcell12_q)
save v(xmacro.xcol0.xcell13_q) v(xmacro.xcol1.xcell13_qb) v(xmacro.xcol2.xcell13_q) v(xmacro.xcol3.xcell13_qb) v(xmacro.xcol4.xcell13_q) v(xmacro.xcol5.xcell13_qb) v(xmacro.xcol6.xcell13_q) v(xmacro.xcol7.xcell13_qb)
save v(xmacro.xcol8.xcell13_q) v(xmacro.xcol9.xcell13_qb) v(xmacro.xcol10.xcell13_q) v(xmacro.xcol11.xcell13_qb) v(xmacro.xcol12.xcell13_q) v(xmacro.xcol13.xcell13_qb) v(xmacro.xcol14.xcell13_q) v(xmacro.xcol15.xcell13_qb)
save v(xmacro.xcol0.xcell14_qb) v(xmacro.xcol1.xcell14_q) v(xmacro.xcol2.xcell14_qb) v(xmacro.xcol3.xcell14_q) v(xmacro.xcol4.xcell14_qb) v(xmacro.xcol5.xcell14_q) v(xmacro.xcol6.xcell14_qb) v(xmacro.xcol7.xcell14_q)
save v(xmacro.xcol8.xcell14_qb) v(xmacro.xcol9.xcell14_q) v(xmacro.xcol10.xcell14_qb) v(xmacro.xcol11.xcell14_q) v(xmacro.xcol12.xcell14_qb) v(xmacro.xcol13.xcell14_q) v(xmacro.xcol14.xcell14_qb) v(xmacro.xcol15.xcell14_q)
save v(xmacro.xcol0.xcell15_q) v(xmacro.xcol1.xcell15_qb) v(xmacro.xcol2.xcell15_q) v(xmacro.xcol3.xcell15_qb) v(xmacro.xcol4.xcell15_q) v(xmacro.xcol5.xcell15_qb) v(xmacro.xcol6.xcell15_q) v(xmacro.xcol7.xcell15_qb)
save v(xmacro.xcol8.xcell15_q) v(xmacro.xcol9.xcell15_qb) v(xmacro.xcol10.xcell15_q) v(xmacro.xcol11.xcell15_qb) v(xmacro.xcol12.xcell15_q) v(xmacro.xcol13.xcell15_qb) v(xmacro.xcol14.xcell15_q) v(xmacro.xcol15.xcell15_qb)
* The operating point holds the stored states and the rails. Gmin stepping is skipped, since it
* ran for minutes on some mismatch samples and failed on others. Source stepping finds the
* point on 39 of the 40 samples at ff, and on the last ngspice settles it by its transient op,
* which needs source stepping's full run before it: after ten steps it failed on a sample.
* The log of each run shows which method found its point, and flipped_cells any cell it lost.
option klu gminsteps=0 noopiter
tran 20n 2u

* current over the last 0.5 us, once the rails have settled
meas tran supply_current avg i(vdd) from=1.5u to=2u
let leakage_na = -supply_current / 256 * 1e9
let last = length(time) - 1
let switch_current = abs(@n.xmacro.xswitch.xmheader.nsg13_lv_pmos[ids][last])
let switch_current = switch_current + abs(@n.xmacro.xswitch.xmstby_p.nsg13_lv_pmos[ids][last])
let switch_current = switch_current + abs(@n.xmacro.xswitch.xmgate_p.nsg13_lv_pmos[ids][last])
let periphery_na = switch_current / 256 * 1e9
let columns_na = leakage_na - periphery_na

* settled rails: levels at the end and their largest movement over the last microsecond
meas tran vddp_start find v(xmacro.vddp) at=1u
meas tran vssa_start0 find v(xmacro.xcol0.vssa) at=1u
meas tran vssa_start1 find v(xmacro.xcol1.vssa) at=1u
meas tran vssa_start2 find v(xmacro.xcol2.vssa) at=1u
meas tran vssa_start3 find v(xmacro.xcol3.vssa) at=1u
meas tran vssa_start4 find v(xmacro.xcol4.vssa) at=1u
meas tran vssa_start5 find v(xmacro.xcol5.vssa) at=1u
meas tran vssa_start6 find v(xmacro.xcol6.vssa) at=1u
meas tran vssa_start7 find v(xmacro.xcol7.vssa) at=1u
meas tran vssa_start8 find v(xmacro.xcol8.vssa) at=1u
meas tran vssa_start9 find v(xmacro.xcol9.vssa) at=1u
meas tran vssa_start10 find v(xmacro.xcol10.vssa) at=1u
meas tran vssa_start11 find v(xmacro.xcol11.vssa) at=1u
meas tran vssa_start12 find v(xmacro.xcol12.vssa) at=1u
meas tran vssa_start13 find v(xmacro.xcol13.vssa) at=1u
meas tran vssa_start14 find v(xmacro.xcol14.vssa) at=1u
meas tran vssa_start15 find v(xmacro.xcol15.vssa) at=1u
let vddp_mv = v(xmacro.vddp)[last] * 1e3
let vddp_drift_mv = (v(xmacro.vddp)[last] - vddp_start) * 1e3
let vssa_low = v(xmacro.xcol0.vssa)[last]
let vssa_high = vssa_low
let vssa_low = min(vssa_low, v(xmacro.xcol1.vssa)[last])
let vssa_high = max(vssa_high, v(xmacro.xcol1.vssa)[last])
let vssa_low = min(vssa_low, v(xmacro.xcol2.vssa)[last])
let vssa_high = max(vssa_high, v(xmacro.xcol2.vssa)[last])
let vssa_low = min(vssa_low, v(xmacro.xcol3.vssa)[last])
let vssa_high = max(vssa_high, v(xmacro.xcol3.vssa)[last])
let vssa_low = min(vssa_low, v(xmacro.xcol4.vssa)[last])
let vssa_high = max(vssa_high, v(xmacro.xcol4.vssa)[last])
let vssa_low = min(vssa_low, v(xmacro.xcol5.vssa)[last])
let vssa_high = max(vssa_high, v(xmacro.xcol5.vssa)[last])
let vssa_low = min(vssa_low, v(xmacro.xcol6.vssa)[last])
let vssa_high = max(vssa_high, v(xmacro.xcol6.vssa)[last])
let vssa_low = min(vssa_low, v(xmacro.xcol7.vssa)[last])
let vssa_high = max(vssa_high, v(xmacro.xcol7.vssa)[last])
let vssa_low = min(vssa_low, v(xmacro.xcol8.vssa)[last])
let vssa_high = max(vssa_high, v(xmacro.xcol8.vssa)[last])
let vssa_low = min(vssa_low, v(xmacro.xcol9.vssa)[last])
let vssa_high = max(vssa_high, v(xmacro.xcol9.vssa)[last])
let vssa_low = min(vssa_low, v(xmacro.xcol10.vssa)[last])
let vssa_high = max(vssa_high, v(xmacro.xcol10.vssa)[last])
let vssa_low = min(vssa_low, v(xmacro.xcol11.vssa)[last])
let vssa_high = max(vssa_high, v(xmacro.xcol11.vssa)[last])
let vssa_low = min(vssa_low, v(xmacro.xcol12.vssa)[last])
let vssa_high = max(vssa_high, v(xmacro.xcol12.vssa)[last])
let vssa_low = min(vssa_low, v(xmacro.xcol13.vssa)[last])
let vssa_high = max(vssa_high, v(xmacro.xcol13.vssa)[last])
let vssa_low = min(vssa_low, v(xmacro.xcol14.vssa)[last])
let vssa_high = max(vssa_high, v(xmacro.xcol14.vssa)[last])
let vssa_low = min(vssa_low, v(xmacro.xcol15.vssa)[last])
let vssa_high = max(vssa_high, v(xmacro.xcol15.vssa)[last])
let vssa_min_mv = vssa_low * 1e3
let vssa_max_mv = vssa_high * 1e3
let vssa_drift = 0
let vssa_drift = max(vssa_drift, abs(v(xmacro.xcol0.vssa)[last] - vssa_start0))
let vssa_drift = max(vssa_drift, abs(v(xmacro.xcol1.vssa)[last] - vssa_start1))
let vssa_drift = max(vssa_drift, abs(v(xmacro.xcol2.vssa)[last] - vssa_start2))
let vssa_drift = max(vssa_drift, abs(v(xmacro.xcol3.vssa)[last] - vssa_start3))
let vssa_drift = max(vssa_drift, abs(v(xmacro.xcol4.vssa)[last] - vssa_start4))
let vssa_drift = max(vssa_drift, abs(v(xmacro.xcol5.vssa)[last] - vssa_start5))
let vssa_drift = max(vssa_drift, abs(v(xmacro.xcol6.vssa)[last] - vssa_start6))
let vssa_drift = max(vssa_drift, abs(v(xmacro.xcol7.vssa)[last] - vssa_start7))
let vssa_drift = max(vssa_drift, abs(v(xmacro.xcol8.vssa)[last] - vssa_start8))
let vssa_drift = max(vssa_drift, abs(v(xmacro.xcol9.vssa)[last] - vssa_start9))
let vssa_drift = max(vssa_drift, abs(v(xmacro.xcol10.vssa)[last] - vssa_start10))
let vssa_drift = max(vssa_drift, abs(v(xmacro.xcol11.vssa)[last] - vssa_start11))
let vssa_drift = max(vssa_drift, abs(v(xmacro.xcol12.vssa)[last] - vssa_start12))
let vssa_drift = max(vssa_drift, abs(v(xmacro.xcol13.vssa)[last] - vssa_start13))
let vssa_drift = max(vssa_drift, abs(v(xmacro.xcol14.vssa)[last] - vssa_start14))
let vssa_drift = max(vssa_drift, abs(v(xmacro.xcol15.vssa)[last] - vssa_start15))
let vssa_drift_mv = vssa_drift * 1e3

* cells whose high node no longer sits above mid-supply
let half_supply = v(vdd)[last] / 2
let flipped_cells = 0
let flipped_cells = flipped_cells + (v(xmacro.xcol0.xcell0_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol1.xcell0_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol2.xcell0_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol3.xcell0_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol4.xcell0_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol5.xcell0_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol6.xcell0_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol7.xcell0_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol8.xcell0_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol9.xcell0_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol10.xcell0_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol11.xcell0_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol12.xcell0_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol13.xcell0_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol14.xcell0_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol15.xcell0_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol0.xcell1_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol1.xcell1_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol2.xcell1_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol3.xcell1_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol4.xcell1_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol5.xcell1_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol6.xcell1_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol7.xcell1_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol8.xcell1_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol9.xcell1_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol10.xcell1_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol11.xcell1_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol12.xcell1_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol13.xcell1_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol14.xcell1_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol15.xcell1_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol0.xcell2_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol1.xcell2_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol2.xcell2_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol3.xcell2_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol4.xcell2_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol5.xcell2_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol6.xcell2_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol7.xcell2_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol8.xcell2_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol9.xcell2_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol10.xcell2_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol11.xcell2_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol12.xcell2_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol13.xcell2_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol14.xcell2_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol15.xcell2_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol0.xcell3_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol1.xcell3_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol2.xcell3_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol3.xcell3_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol4.xcell3_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol5.xcell3_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol6.xcell3_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol7.xcell3_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol8.xcell3_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol9.xcell3_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol10.xcell3_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol11.xcell3_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol12.xcell3_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol13.xcell3_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol14.xcell3_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol15.xcell3_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol0.xcell4_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol1.xcell4_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol2.xcell4_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol3.xcell4_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol4.xcell4_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol5.xcell4_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol6.xcell4_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol7.xcell4_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol8.xcell4_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol9.xcell4_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol10.xcell4_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol11.xcell4_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol12.xcell4_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol13.xcell4_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol14.xcell4_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol15.xcell4_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol0.xcell5_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol1.xcell5_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol2.xcell5_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol3.xcell5_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol4.xcell5_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol5.xcell5_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol6.xcell5_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol7.xcell5_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol8.xcell5_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol9.xcell5_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol10.xcell5_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol11.xcell5_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol12.xcell5_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol13.xcell5_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol14.xcell5_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol15.xcell5_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol0.xcell6_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol1.xcell6_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol2.xcell6_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol3.xcell6_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol4.xcell6_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol5.xcell6_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol6.xcell6_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol7.xcell6_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol8.xcell6_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol9.xcell6_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol10.xcell6_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol11.xcell6_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol12.xcell6_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol13.xcell6_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol14.xcell6_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol15.xcell6_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol0.xcell7_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol1.xcell7_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol2.xcell7_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol3.xcell7_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol4.xcell7_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol5.xcell7_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol6.xcell7_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol7.xcell7_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol8.xcell7_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol9.xcell7_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol10.xcell7_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol11.xcell7_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol12.xcell7_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol13.xcell7_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol14.xcell7_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol15.xcell7_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol0.xcell8_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol1.xcell8_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol2.xcell8_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol3.xcell8_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol4.xcell8_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol5.xcell8_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol6.xcell8_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol7.xcell8_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol8.xcell8_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol9.xcell8_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol10.xcell8_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol11.xcell8_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol12.xcell8_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol13.xcell8_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol14.xcell8_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol15.xcell8_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol0.xcell9_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol1.xcell9_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol2.xcell9_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol3.xcell9_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol4.xcell9_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol5.xcell9_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol6.xcell9_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol7.xcell9_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol8.xcell9_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol9.xcell9_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol10.xcell9_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol11.xcell9_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol12.xcell9_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol13.xcell9_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol14.xcell9_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol15.xcell9_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol0.xcell10_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol1.xcell10_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol2.xcell10_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol3.xcell10_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol4.xcell10_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol5.xcell10_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol6.xcell10_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol7.xcell10_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol8.xcell10_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol9.xcell10_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol10.xcell10_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol11.xcell10_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol12.xcell10_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol13.xcell10_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol14.xcell10_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol15.xcell10_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol0.xcell11_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol1.xcell11_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol2.xcell11_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol3.xcell11_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol4.xcell11_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol5.xcell11_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol6.xcell11_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol7.xcell11_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol8.xcell11_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol9.xcell11_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol10.xcell11_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol11.xcell11_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol12.xcell11_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol13.xcell11_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol14.xcell11_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol15.xcell11_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol0.xcell12_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol1.xcell12_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol2.xcell12_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol3.xcell12_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol4.xcell12_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol5.xcell12_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol6.xcell12_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol7.xcell12_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol8.xcell12_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol9.xcell12_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol10.xcell12_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol11.xcell12_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol12.xcell12_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol13.xcell12_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol14.xcell12_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol15.xcell12_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol0.xcell13_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol1.xcell13_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol2.xcell13_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol3.xcell13_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol4.xcell13_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol5.xcell13_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol6.xcell13_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol7.xcell13_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol8.xcell13_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol9.xcell13_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol10.xcell13_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol11.xcell13_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol12.xcell13_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol13.xcell13_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol14.xcell13_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol15.xcell13_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol0.xcell14_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol1.xcell14_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol2.xcell14_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol3.xcell14_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol4.xcell14_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol5.xcell14_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol6.xcell14_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol7.xcell14_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol8.xcell14_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol9.xcell14_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol10.xcell14_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol11.xcell14_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol12.xcell14_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol13.xcell14_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol14.xcell14_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol15.xcell14_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol0.xcell15_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol1.xcell15_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol2.xcell15_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol3.xcell15_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol4.xcell15_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol5.xcell15_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol6.xcell15_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol7.xcell15_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol8.xcell15_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol9.xcell15_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol10.xcell15_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol11.xcell15_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol12.xcell15_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol13.xcell15_qb)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol14.xcell15_q)[last] lt half_supply)
let flipped_cells = flipped_cells + (v(xmacro.xcol15.xcell15_qb)[last] lt half_supply)

print leakage_na columns_na periphery_na vssa_min_mv vssa_max_mv vssa_drift_mv vddp_mv vddp_drift_mv flipped_cells
.endc
.end
