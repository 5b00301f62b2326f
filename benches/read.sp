rionblsram column read bench

.include ../spice/column.spice
.include ../spice/row_decoder.spice

Vdd vdd 0 {vdd}

* periphery supply behind the header, macro awake
Vstby stby_in 0 0
Xstby_buffer stby stby_in vdd 0 sg13g2_buf_1
Xswitch stby wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 rel stby_n vddp vdd 0 power_switch

* read row 15, write 1, read it again, write 0, with WLEN rising every 4.8 ns from 2.0 ns
* D is held opposite to each value read, so that the idle pass gate leaks onto the bit line that must stay high.
Vpre_n pre_n_in 0 PWL(0 0 1.175n 0 1.225n {vdd} 4.375n {vdd} 4.425n 0 5.975n 0 6.025n {vdd}
+ 9.175n {vdd} 9.225n 0 10.775n 0 10.825n {vdd} 13.975n {vdd} 14.025n 0 15.575n 0 15.625n {vdd}
+ 18.775n {vdd} 18.825n 0 20.375n 0 20.425n {vdd})
Vwlen wlen_in 0 PWL(0 0 1.975n 0 2.025n {vdd} 3.575n {vdd} 3.625n 0 6.775n 0 6.825n {vdd} 8.375n {vdd} 8.425n 0
+ 11.575n 0 11.625n {vdd} 13.175n {vdd} 13.225n 0 16.375n 0 16.425n {vdd} 17.975n {vdd} 18.025n 0)
Vsae sae_in 0 PWL(0 0 3.575n 0 3.625n {vdd} 4.375n {vdd} 4.425n 0 13.175n 0 13.225n {vdd} 13.975n {vdd} 14.025n 0)
Vnsel nsel_in 0 PWL(0 0 5.975n 0 6.025n {vdd} 8.375n {vdd} 8.425n 0 15.575n 0 15.625n {vdd} 17.975n {vdd} 18.025n 0)
Vd d_in 0 PWL(0 {vdd} 10.775n {vdd} 10.825n 0)
Vrel rel_in 0 0

* pin buffers
Xpre_n_buffer pre_n pre_n_in vdd 0 sg13g2_buf_2
Xsae_buffer sae sae_in vdd 0 sg13g2_buf_2
Xnsel_buffer nsel nsel_in vdd 0 sg13g2_buf_1
Xd_buffer d d_in vdd 0 sg13g2_buf_1
Xrel_buffer rel rel_in vdd 0 sg13g2_buf_1
Xbit_en_buffer bit_en vdd vdd 0 sg13g2_buf_2

* row decoder, row 15 selected
Xwlen_buffer wlen wlen_in vdd 0 sg13g2_buf_4
Xaddress_buffer address vdd vdd 0 sg13g2_buf_2
Xdecoder address address address address wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp 0 row_decoder

* rest of row 15, each cell its own mismatch sample, and the neighbours' shares of the wordline
.include generated/read_row.inc
Cwordline_wire wl15 0 {15*track_wl}

* column under test, read from its far row
Xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+ wl12 wl13 wl14 wl15 pre_n nsel d rel bit_en sae q stby_n vdd vddp 0 column

* output pin load
Xq_buffer q_out q vdd 0 sg13g2_buf_2

* stored states
* The far cell starts at 0 and the other cells at 1, so their low nodes leak on BLB, the line that must stay high.
.ic v(xcol.xcell15_q)=0
.ic v(xcol.xcell0_qb)=0 v(xcol.xcell1_qb)=0 v(xcol.xcell2_qb)=0 v(xcol.xcell3_qb)=0 v(xcol.xcell4_qb)=0
.ic v(xcol.xcell5_qb)=0 v(xcol.xcell6_qb)=0 v(xcol.xcell7_qb)=0 v(xcol.xcell8_qb)=0 v(xcol.xcell9_qb)=0
.ic v(xcol.xcell10_qb)=0 v(xcol.xcell11_qb)=0 v(xcol.xcell12_qb)=0 v(xcol.xcell13_qb)=0 v(xcol.xcell14_qb)=0
* Start Q at 1, so that the first read of 0 has an edge to time.
.ic v(xcol.xsense.q_n)=0

.control
set num_threads=1
* KLU, a reltol of 3e-4 and steps of at most 50 ps move the access time by 1.4 ps against
* the default solver, 1e-4 and 25 ps (tt, extracted column), in 60 % of the time. Trapezoidal
* integration moves it by 0.7 ps at tt and 5.9 ps at ss against gear (1.0 V, nominal), in
* three quarters of the time.
option klu reltol=3e-4 method=trap
save vdd vddp wl15 sae pre_n nsel q bl blb xcol.xcell15_q
tran 5p 21n 0 50p
let supply = v(vdd)
let wl = v(wl15)
let cell = v(xcol.xcell15_q)
set wr_singlescale
set wr_vecnames
wrdata read.dat supply wl sae pre_n nsel q cell bl blb
.endc

.end
