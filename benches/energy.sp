rionblsram write energy bench

.include ../build/netlist/rionblsram_schematic.spice

* Two measured writes, each over its whole operation from PRE_N rising to the next PRE_N rising:
* 0xAAAA to row 5, which holds 0x5555, with the assist, then 0x5555 to row 10, which holds 0xAAAA,
* with ASSIST low. Every address and data bit switches inside each window and every written cell flips.
* The pins start at the second word's values, so the first write switches them as the second does.
.param t1=4n t2=8.8n tedge=50p

* supplies, macro and pin drivers apart
Vdd vdd 0 {vdd}
Vpin vpin 0 {vdd}

* pin sources into kit buffers, timed from each WLEN rise
Vwlen_in wlen_in 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t1+1.6n} {vdd} {t1+1.6n+tedge} 0
+ {t2} 0 {t2+tedge} {vdd} {t2+1.6n} {vdd} {t2+1.6n+tedge} 0)
Vpre_in pre_in 0 pwl(0 0 {t1-0.8n} 0 {t1-0.8n+tedge} {vdd} {t1+2.4n} {vdd} {t1+2.4n+tedge} 0
+ {t2-0.8n} 0 {t2-0.8n+tedge} {vdd} {t2+2.4n} {vdd} {t2+2.4n+tedge} 0)
Vwe_in we_in 0 pwl(0 0 {t1-0.8n} 0 {t1-0.8n+tedge} {vdd} {t1+2.4n} {vdd} {t1+2.4n+tedge} 0
+ {t2-0.8n} 0 {t2-0.8n+tedge} {vdd} {t2+2.4n} {vdd} {t2+2.4n+tedge} 0)
Vnsel_in nsel_in 0 pwl(0 0 {t1-0.8n} 0 {t1-0.8n+tedge} {vdd} {t1+1.6n} {vdd} {t1+1.6n+tedge} 0
+ {t2-0.8n} 0 {t2-0.8n+tedge} {vdd} {t2+1.6n} {vdd} {t2+1.6n+tedge} 0)
Vrise_in rise_in 0 pwl(0 0 {t1-0.8n} 0 {t1-0.8n+tedge} {vdd} {t2-0.8n} {vdd} {t2-0.8n+tedge} 0)
Vfall_in fall_in 0 pwl(0 {vdd} {t1-0.8n} {vdd} {t1-0.8n+tedge} 0 {t2-0.8n} 0 {t2-0.8n+tedge} {vdd})
Vassist_in assist_in 0 pwl(0 {vdd} {t2-0.8n} {vdd} {t2-0.8n+tedge} 0)
Xbuf_wlen wlen wlen_in vpin 0 sg13g2_buf_4
Xbuf_pre pre_n pre_in vpin 0 sg13g2_buf_4
Xbuf_we we we_in vpin 0 sg13g2_buf_4
Xbuf_nsel nsel nsel_in vpin 0 sg13g2_buf_16
Xbuf_assist assist assist_in vpin 0 sg13g2_buf_4
Xbuf_sae sae 0 vpin 0 sg13g2_buf_4
Xbuf_stby stby 0 vpin 0 sg13g2_buf_4

* address 5, then 10
Xbuf_a0 a0 rise_in vpin 0 sg13g2_buf_4
Xbuf_a1 a1 fall_in vpin 0 sg13g2_buf_4
Xbuf_a2 a2 rise_in vpin 0 sg13g2_buf_4
Xbuf_a3 a3 fall_in vpin 0 sg13g2_buf_4

* data 0xAAAA, then 0x5555
Xbuf_d0 d0 fall_in vpin 0 sg13g2_buf_4
Xbuf_d1 d1 rise_in vpin 0 sg13g2_buf_4
Xbuf_d2 d2 fall_in vpin 0 sg13g2_buf_4
Xbuf_d3 d3 rise_in vpin 0 sg13g2_buf_4
Xbuf_d4 d4 fall_in vpin 0 sg13g2_buf_4
Xbuf_d5 d5 rise_in vpin 0 sg13g2_buf_4
Xbuf_d6 d6 fall_in vpin 0 sg13g2_buf_4
Xbuf_d7 d7 rise_in vpin 0 sg13g2_buf_4
Xbuf_d8 d8 fall_in vpin 0 sg13g2_buf_4
Xbuf_d9 d9 rise_in vpin 0 sg13g2_buf_4
Xbuf_d10 d10 fall_in vpin 0 sg13g2_buf_4
Xbuf_d11 d11 rise_in vpin 0 sg13g2_buf_4
Xbuf_d12 d12 fall_in vpin 0 sg13g2_buf_4
Xbuf_d13 d13 rise_in vpin 0 sg13g2_buf_4
Xbuf_d14 d14 fall_in vpin 0 sg13g2_buf_4
Xbuf_d15 d15 rise_in vpin 0 sg13g2_buf_4

Xmacro a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ nsel nsel nsel nsel nsel nsel nsel nsel nsel nsel nsel nsel nsel nsel nsel nsel
+ we assist wlen pre_n sae stby q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 rionblsram

* Output loads, latches, the stored checkerboard and the saved rows come from the generator.
.include generated/energy.inc

* KLU gives the same energy as the default solver and takes about a fifth less time. A reltol
* of 1e-3 moves the energy by 0.4 % against the configuration's 1e-4 and halves the run.
* Trapezoidal integration with steps of at most 50 ps gives both words' energies within 0.4 %
* of reltol 1e-4 with gear and 20 ps steps (tt, nominal), nearer than gear at 1e-3, in 63 % of
* its time; steps of 100 ps moved them by 0.9 %.
.option klu reltol=1e-3 method=trap

.control
save i(vdd)
* The transient starts from the stored states without an operating point, which would cost
* more than the whole run. The start-up has died away by the first window: starting both writes
* 3.2 ns later moves either energy by under 0.1 %.
tran 20p 12.8n 0 50p uic
rusage time

* the written rows, for measure/energy.py
set wr_singlescale
set wr_vecnames
wrdata cells.dat all

* each word's energy, printed by measure/energy.py only when both words were written
meas tran charge integ i(vdd) from=3.2n to=8.0n
meas tran charge_noassist integ i(vdd) from=8.0n to=12.8n
let supply = @vdd[dc]
let write_energy_pj = -charge * supply * 1e12
let write_energy_noassist_pj = -charge_noassist * supply * 1e12
let assist_energy_pj = write_energy_pj - write_energy_noassist_pj
wrdata energies.dat supply write_energy_pj write_energy_noassist_pj assist_energy_pj
.endc
.end
