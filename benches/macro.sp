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

* Address, data and write-enable buffers, the output loads and the stored pattern come from the
* generator; the standby start that the pattern belongs to is described below.
.include generated/macro.inc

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

* Start in the settled standby state with the inverse checkerboard in every row. The high
* nodes are held through the operating point, and the low nodes, the floating bit lines and
* VSSA are left to it, so the cells sit on the footer's own DC level at this corner. VDDP is
* held at 0 V: left free, it settles near 26 mV at tt, and at ss -40 C gmin stepping, source
* stepping and the transient operating point all fail on the periphery's floating nodes.
.ic v(xmacro.vddp)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* This bench judges only the words read back, so it runs at a looser tolerance than the
* column benches, whose timing figures need the configuration's reltol of 1e-4. Trapezoidal
* integration, vntol 0.1 mV, abstol 0.1 nA and steps of at most 200 ps move every Q and SAE
* edge by at most 10 ps against gear, the default tolerances and 100 ps (tt), in 79 % of the time.
* A reltol of 2e-3 moves them by 18 ps more against 1e-3 over the first 40 ns at tt, a ninetieth of
* the clock period, in 79 % of the time; vntol 1 mV with abstol 1 nA took longer.
option reltol=2e-3 vntol=1e-4 abstol=1e-10 method=trap
option klu

* Give the analog solver a trtol of 4, where the XSPICE bridges cut ngspice's usual 7 to 1. Over
* the first 60 ns at tt every Q, SAE, PRE_N and STBY edge moved by at most 3 ps, in two thirds of
* the time, and the whole pattern gave no wrong bit at tt and ff. A trtol of 7 moved the edges by
* up to 17 ps and stopped the ff run on a time step too small.
set xtrtol=4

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
