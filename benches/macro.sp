rionblsram retention read, checkerboard and inverse through the sequencer

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
* The macro runs on the schematic copy of the column. On the extraction one run at tt took
* 42 cpu-minutes (no errors) against about 20, which CI can't carry five times.
.include ../build/netlist/rionblsram_schematic.spice
.param vdd=1.2

* feed the macro
Vdd vdd 0 {vdd}

* drive the bench clock at 625 MHz, first rising edge at 0.8 ns
Vclock clock 0 pulse(0 {vdd} 0.78n 40p 40p 0.76n 1.6n)

* hold reset over the first rising and falling edges
Vreset reset 0 pwl(0 {vdd} 1.9n {vdd} 1.94n 0)

* run the sequencer in Icarus
aclock [reset clock] [sequencer_reset sequencer_clock] clock_bridge
.model clock_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

adriver [sequencer_reset sequencer_clock]
+ [sequencer_a3 sequencer_a2 sequencer_a1 sequencer_a0
+ sequencer_d15 sequencer_d14 sequencer_d13 sequencer_d12 sequencer_d11 sequencer_d10 sequencer_d9 sequencer_d8
+ sequencer_d7 sequencer_d6 sequencer_d5 sequencer_d4 sequencer_d3 sequencer_d2 sequencer_d1 sequencer_d0
+ sequencer_nsel15 sequencer_nsel14 sequencer_nsel13 sequencer_nsel12 sequencer_nsel11 sequencer_nsel10 sequencer_nsel9 sequencer_nsel8
+ sequencer_nsel7 sequencer_nsel6 sequencer_nsel5 sequencer_nsel4 sequencer_nsel3 sequencer_nsel2 sequencer_nsel1 sequencer_nsel0
+ sequencer_we sequencer_assist sequencer_wlen sequencer_precharge sequencer_sae sequencer_awake] driver
* signoff replaces $ROOT with the project root. For a run by hand, write the
* path in lower case, since ngspice lowers it and Icarus then hangs on a missing file.
.model driver d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/macro_driver.vvp"] delay=10p

* Hold unknown outputs low. PRE_N and STBY come inverted, so that the operating point
* finds the macro in standby before the first clock edges reset the sequencer.
apins
+ [sequencer_a3 sequencer_a2 sequencer_a1 sequencer_a0
+ sequencer_d15 sequencer_d14 sequencer_d13 sequencer_d12 sequencer_d11 sequencer_d10 sequencer_d9 sequencer_d8
+ sequencer_d7 sequencer_d6 sequencer_d5 sequencer_d4 sequencer_d3 sequencer_d2 sequencer_d1 sequencer_d0
+ sequencer_nsel15 sequencer_nsel14 sequencer_nsel13 sequencer_nsel12 sequencer_nsel11 sequencer_nsel10 sequencer_nsel9 sequencer_nsel8
+ sequencer_nsel7 sequencer_nsel6 sequencer_nsel5 sequencer_nsel4 sequencer_nsel3 sequencer_nsel2 sequencer_nsel1 sequencer_nsel0
+ sequencer_we sequencer_assist sequencer_wlen sequencer_precharge sequencer_sae sequencer_awake]
+ [bridge_a3 bridge_a2 bridge_a1 bridge_a0
+ bridge_d15 bridge_d14 bridge_d13 bridge_d12 bridge_d11 bridge_d10 bridge_d9 bridge_d8
+ bridge_d7 bridge_d6 bridge_d5 bridge_d4 bridge_d3 bridge_d2 bridge_d1 bridge_d0
+ bridge_nsel15 bridge_nsel14 bridge_nsel13 bridge_nsel12 bridge_nsel11 bridge_nsel10 bridge_nsel9 bridge_nsel8
+ bridge_nsel7 bridge_nsel6 bridge_nsel5 bridge_nsel4 bridge_nsel3 bridge_nsel2 bridge_nsel1 bridge_nsel0
+ bridge_we bridge_assist bridge_wlen bridge_precharge bridge_sae bridge_awake] pin_bridge
.model pin_bridge dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p)

* drive the pins through kit buffers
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

Xbuffer_we we bridge_we vdd 0 sg13g2_buf_2
Xbuffer_assist assist bridge_assist vdd 0 sg13g2_buf_2
Xbuffer_wlen wlen bridge_wlen vdd 0 sg13g2_buf_4

* size PRE_N and SAE for all 16 columns
Xbuffer_pre_n pre_n bridge_precharge vdd 0 sg13g2_inv_8
Xbuffer_sae sae bridge_sae vdd 0 sg13g2_buf_8
Xbuffer_stby stby bridge_awake vdd 0 sg13g2_inv_2

* place the macro
Xmacro a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ nsel0 nsel1 nsel2 nsel3 nsel4 nsel5 nsel6 nsel7 nsel8 nsel9 nsel10 nsel11 nsel12 nsel13 nsel14 nsel15
+ we assist wlen pre_n sae stby
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd 0 rionblsram

* load each Q with a gate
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

* Start in the settled standby state with the inverse checkerboard in every row. The high
* nodes are held through the operating point, and the low nodes, the floating bit lines and
* VSSA are left to it, so the cells sit on the footer's own DC level at this corner. VDDP is
* held at 0 V: left free, it settles near 26 mV at tt, and at ss -40 C gmin stepping, source
* stepping and the transient operating point all fail on the periphery's floating nodes.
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
.ic v(xmacro.vddp)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* This bench judges only the words read back, so it runs at a looser tolerance than the
* column benches, whose timing figures need the configuration's reltol of 1e-4. Trapezoidal
* integration, vntol 0.1 mV, abstol 0.1 nA and steps of at most 200 ps move every Q and SAE
* edge by at most 10 ps against gear, the default tolerances and 100 ps (tt), in 79 % of the time.
option reltol=1e-3 vntol=1e-4 abstol=1e-10 method=trap
option klu

* save what the measurement reads: Q, the timing pins, the rails and the far bit lines
save vdd sae pre_n stby q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ xmacro.vddp xmacro.bl0 xmacro.blb0 xmacro.bl15 xmacro.blb15
+ xmacro.xcol0.vssa xmacro.xcol1.vssa xmacro.xcol2.vssa xmacro.xcol3.vssa xmacro.xcol4.vssa xmacro.xcol5.vssa xmacro.xcol6.vssa xmacro.xcol7.vssa xmacro.xcol8.vssa xmacro.xcol9.vssa xmacro.xcol10.vssa xmacro.xcol11.vssa xmacro.xcol12.vssa xmacro.xcol13.vssa xmacro.xcol14.vssa xmacro.xcol15.vssa

* Stop 1 ns after the last read is sampled, 4.7 ns after its SAE near 391.2 ns,
* to leave room for slow pin drivers at the slow corner.
tran 200p 397n

* write Q for measure/macro.py
wrdata macro.dat v(vdd) v(sae) v(pre_n) v(stby)
+ v(xmacro.vddp) v(xmacro.bl0) v(xmacro.blb0) v(xmacro.bl15) v(xmacro.blb15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xmacro.xcol0.vssa) v(xmacro.xcol1.vssa) v(xmacro.xcol2.vssa) v(xmacro.xcol3.vssa) v(xmacro.xcol4.vssa) v(xmacro.xcol5.vssa) v(xmacro.xcol6.vssa) v(xmacro.xcol7.vssa) v(xmacro.xcol8.vssa) v(xmacro.xcol9.vssa) v(xmacro.xcol10.vssa) v(xmacro.xcol11.vssa) v(xmacro.xcol12.vssa) v(xmacro.xcol13.vssa) v(xmacro.xcol14.vssa) v(xmacro.xcol15.vssa)
.endc
.end
