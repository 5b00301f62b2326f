rionblsram write bench

.include ../spice/column.spice

* operation starts (WLEN rise): the far cell written to 0 and back to 1 with the assist, then to 0
* with the assist off
* The wordline window is 1.6 ns, as the sequencer gives it; the write-Vmin search stretches it.
.param window=1.6n t1={0.75*window} t2={t1+3*window} t3={t2+3*window} tedge=50p
.csparam run_vdd={vdd} t_second={t2} t_third={t3} t_tail={0.75*window}

* supplies, macro and pin drivers apart
Vdd vdd 0 {vdd}
Vpin vpin 0 {vdd}

* pin sources into kit buffers
Vwlen_in wlen_in 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t1+window} {vdd} {t1+window+tedge} 0
+ {t2} 0 {t2+tedge} {vdd} {t2+window} {vdd} {t2+window+tedge} 0
+ {t3} 0 {t3+tedge} {vdd} {t3+window} {vdd} {t3+window+tedge} 0)
Vpre_in pre_in 0 pwl(0 0 {t1-window/2} 0 {t1-window/2+tedge} {vdd} {t1+1.5*window} {vdd} {t1+1.5*window+tedge} 0
+ {t2-window/2} 0 {t2-window/2+tedge} {vdd} {t2+1.5*window} {vdd} {t2+1.5*window+tedge} 0
+ {t3-window/2} 0 {t3-window/2+tedge} {vdd} {t3+1.5*window} {vdd} {t3+1.5*window+tedge} 0)
Vwe_in we_in 0 pwl(0 0 {t1-window/2} 0 {t1-window/2+tedge} {vdd} {t1+1.5*window} {vdd} {t1+1.5*window+tedge} 0
+ {t2-window/2} 0 {t2-window/2+tedge} {vdd} {t2+1.5*window} {vdd} {t2+1.5*window+tedge} 0
+ {t3-window/2} 0 {t3-window/2+tedge} {vdd} {t3+1.5*window} {vdd} {t3+1.5*window+tedge} 0)
Vnsel_in nsel_in 0 pwl(0 0 {t1-window/2} 0 {t1-window/2+tedge} {vdd} {t1+window} {vdd} {t1+window+tedge} 0
+ {t2-window/2} 0 {t2-window/2+tedge} {vdd} {t2+window} {vdd} {t2+window+tedge} 0
+ {t3-window/2} 0 {t3-window/2+tedge} {vdd} {t3+window} {vdd} {t3+window+tedge} 0)
Vassist_in assist_in 0 pwl(0 {vdd} {t3-window/2} {vdd} {t3-window/2+tedge} 0)
Vd_in d_in 0 pwl(0 0 {t2-window/2} 0 {t2-window/2+tedge} {vdd} {t3-window/2} {vdd} {t3-window/2+tedge} 0)
Vd_word_in d_word_in 0 pwl(0 {vdd} {t2-window/2} {vdd} {t2-window/2+tedge} 0 {t3-window/2} 0 {t3-window/2+tedge} {vdd})
Xbuf_wlen wlen wlen_in vpin 0 sg13g2_buf_4
Xbuf_pre pre_n pre_in vpin 0 sg13g2_buf_4
Xbuf_we we we_in vpin 0 sg13g2_buf_4
Xbuf_nsel nsel nsel_in vpin 0 sg13g2_buf_4
Xbuf_nsel_word nsel_word nsel_in vpin 0 sg13g2_buf_8
Xbuf_assist assist assist_in vpin 0 sg13g2_buf_4
Xbuf_d d d_in vpin 0 sg13g2_buf_4
Xbuf_d_word d_word d_word_in vpin 0 sg13g2_buf_8
Xbuf_sae sae 0 vpin 0 sg13g2_buf_4
Xbuf_stby stby 0 vpin 0 sg13g2_buf_4
Xbuf_address address vpin vpin 0 sg13g2_buf_2

* header with standby low, feeding the periphery
Xswitch stby wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl15 rwl rel stby_n vddp vdd 0 power_switch

* row 15 selected
* The 15 idle row drivers only load the predecoded lines and hold their wordlines low, so they are
* stood in for by their NAND input gates on each line and one NMOS that holds the idle wordlines.
Xpredecoder address address address address wlen pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 vddp 0 predecoder
Xrow15 pa3 pb3 wl15 vddp 0 row_driver
Xidle_pa0 pa0 vddp 0 idle_inputs_4
Xidle_pa1 pa1 vddp 0 idle_inputs_4
Xidle_pa2 pa2 vddp 0 idle_inputs_4
Xidle_pa3 pa3 vddp 0 idle_inputs_3
Xidle_pb0 pb0 vddp 0 idle_inputs_4
Xidle_pb1 pb1 vddp 0 idle_inputs_4
Xidle_pb2 pb2 vddp 0 idle_inputs_4
Xidle_pb3 pb3 vddp 0 idle_inputs_3
XMidle_hold wl_idle vddp 0 0 sg13_lv_nmos w=3u l=0.13u m=15
Cpa0 pa0 0 5.8f
Cpa1 pa1 0 5.8f
Cpa2 pa2 0 5.8f
Cpa3 pa3 0 5.8f
Cpb0 pb0 0 5.8f
Cpb1 pb1 0 5.8f
Cpb2 pb2 0 5.8f
Cpb3 pb3 0 5.8f

* row NAND input gates of idle rows on one predecoded line, as in row_driver
.subckt idle_inputs_4 line vdd vss
XMp vdd line vdd vdd sg13_lv_pmos w=2.5u l=0.13u m=4
XMn vss line vss vss sg13_lv_nmos w=3u l=0.13u m=4
.ends
.subckt idle_inputs_3 line vdd vss
XMp vdd line vdd vdd sg13_lv_pmos w=2.5u l=0.13u m=3
XMn vss line vss vss sg13_lv_nmos w=3u l=0.13u m=3
.ends

* boost generator
Xboost wlen we assist pre_n rel bit_en rwl vddp 0 boost_generator

* the written column
Xcol bl blb wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl15 pre_n nsel d rel bit_en sae q stby_n vdd vddp 0 column

* Every cell of the column holds 1, so the unselected cells' high nodes face the bit line that goes low.
* The neighbours' cells hold 0 and are written with the opposite data, so every bit of the word flips.
* Initial conditions alone: with nodesets on the same nodes as well, the operating point of one
* sample at ss 1.32 V failed.
.ic v(xcol.xcell0_q)={vdd} v(xcol.xcell1_q)={vdd} v(xcol.xcell2_q)={vdd} v(xcol.xcell3_q)={vdd} v(xcol.xcell4_q)={vdd} v(xcol.xcell5_q)={vdd} v(xcol.xcell6_q)={vdd} v(xcol.xcell7_q)={vdd} v(xcol.xcell8_q)={vdd} v(xcol.xcell9_q)={vdd} v(xcol.xcell10_q)={vdd} v(xcol.xcell11_q)={vdd} v(xcol.xcell12_q)={vdd} v(xcol.xcell13_q)={vdd} v(xcol.xcell14_q)={vdd} v(xcol.xcell15_q)={vdd}
.ic v(xcol.xcell0_qb)=0 v(xcol.xcell1_qb)=0 v(xcol.xcell2_qb)=0 v(xcol.xcell3_qb)=0 v(xcol.xcell4_qb)=0 v(xcol.xcell5_qb)=0 v(xcol.xcell6_qb)=0 v(xcol.xcell7_qb)=0 v(xcol.xcell8_qb)=0 v(xcol.xcell9_qb)=0 v(xcol.xcell10_qb)=0 v(xcol.xcell11_qb)=0 v(xcol.xcell12_qb)=0 v(xcol.xcell13_qb)=0 v(xcol.xcell14_qb)=0 v(xcol.xcell15_qb)=0
.ic v(xn1.q)=0 v(xn2.q)=0 v(xn3.q)=0 v(xn4.q)=0 v(xn5.q)=0 v(xn6.q)=0 v(xn7.q)=0 v(xn8.q)=0 v(xn9.q)=0 v(xn10.q)=0 v(xn11.q)=0 v(xn12.q)=0 v(xn13.q)=0 v(xn14.q)=0 v(xn15.q)=0
.ic v(xn1.qb)={vdd} v(xn2.qb)={vdd} v(xn3.qb)={vdd} v(xn4.qb)={vdd} v(xn5.qb)={vdd} v(xn6.qb)={vdd} v(xn7.qb)={vdd} v(xn8.qb)={vdd} v(xn9.qb)={vdd} v(xn10.qb)={vdd} v(xn11.qb)={vdd} v(xn12.qb)={vdd} v(xn13.qb)={vdd} v(xn14.qb)={vdd} v(xn15.qb)={vdd}

* solver settings
* The operating point needs gmin stepping in every run, so the plain Newton attempt before it is
* skipped. KLU gives the same figures as the default solver and takes about 10 % less time.
* A reltol of 3e-4 moves the figures by at most 1.6 mV and 1.7 ps against 1e-4 (tt 1.0 V,
* extracted column) and saves a fifth of the run. Trapezoidal integration moves the rows'
* figures by at most 0.2 mV and 3 ps, and BIT_EN's delay by 5 ps, against gear (tt 1.0 V,
* nominal), and takes a quarter less time; a reltol of 1e-3 would move the undershoot by 5 mV.
.option noopiter klu reltol=3e-4 method=trap

* write path resistance, driver NMOS and pass gate in series, from a copy of the write driver
* that holds a bit line forced to 50 mV. The copy has its own mismatch draw.
Xbuf_probe_high probe_high vpin vpin 0 sg13g2_buf_1
Xbuf_probe_low probe_low 0 vpin 0 sg13g2_buf_1
Vprobe_bl probe_bl 0 50m
Vprobe_blb probe_blb 0 {vdd}
Xprobe_driver probe_bl probe_blb probe_low probe_high probe_low vdd 0 write_driver

* boost capacitance, from the current of a lone capacitor under a 10 mV/ns ramp
* A transient probe, since an ac analysis would solve the whole bench's operating point once more.
Vprobe_cb cbp 0 pwl(0 0 100n 1)
XCprobe cbp 0 cap_cmim w={boost_side} l={boost_side}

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

* the neighbours' shares of the row wires, as the drawn column extracts
Cwl15 wl15 0 {15*track_wl}
Crel rel 0 {15*track_rel}
Cbit_en bit_en 0 {15*track_bit_en}

* A written column reduced to its row-15 cell and periphery. The 15 cells left out and
* the wire are a fixed 15 fF on each bit line, the rest of the 21 fF that this bench
* measures on the extracted column. The idle sense amplifier is left out
* to save time: with SAE low it only adds capacitance to VDDP, so the droop is the larger without it.
.subckt neighbour wl pre_n d nsel rel bit_en vdd vddp vss
Xcell bl blb wl q qb vdd vss vss bitcell
Xpre bl blb pre_n vdd vss precharge
Xdriver bl blb d nsel rel vddp vss write_driver
XCb bl bit_en cap_cmim w={boost_side} l={boost_side}
XCbb blb bit_en cap_cmim w={boost_side} l={boost_side}
Cbl bl vss 15f
Cblb blb vss 15f
.ends

.control
save i(vprobe_cb) i(vprobe_bl) v(vdd) v(vddp) v(pre_n) v(wl15) v(bl) v(blb) v(bit_en) v(xcol.xdriver.pass) v(xcol.xcell15_q) v(xcol.xcell15_qb)
+ v(xcol.xcell0_q) v(xcol.xcell0_qb) v(xcol.xcell1_q) v(xcol.xcell1_qb) v(xcol.xcell2_q) v(xcol.xcell2_qb) v(xcol.xcell3_q) v(xcol.xcell3_qb) v(xcol.xcell4_q) v(xcol.xcell4_qb) v(xcol.xcell5_q) v(xcol.xcell5_qb) v(xcol.xcell6_q) v(xcol.xcell6_qb) v(xcol.xcell7_q) v(xcol.xcell7_qb) v(xcol.xcell8_q) v(xcol.xcell8_qb) v(xcol.xcell9_q) v(xcol.xcell9_qb) v(xcol.xcell10_q) v(xcol.xcell10_qb) v(xcol.xcell11_q) v(xcol.xcell11_qb) v(xcol.xcell12_q) v(xcol.xcell12_qb) v(xcol.xcell13_q) v(xcol.xcell13_qb) v(xcol.xcell14_q) v(xcol.xcell14_qb)
+ v(xn1.q) v(xn1.qb) v(xn2.q) v(xn2.qb) v(xn3.q) v(xn3.qb) v(xn4.q) v(xn4.qb) v(xn5.q) v(xn5.qb) v(xn6.q) v(xn6.qb) v(xn7.q) v(xn7.qb) v(xn8.q) v(xn8.qb) v(xn9.q) v(xn9.qb) v(xn10.q) v(xn10.qb) v(xn11.q) v(xn11.qb) v(xn12.q) v(xn12.qb) v(xn13.q) v(xn13.qb) v(xn14.q) v(xn14.qb) v(xn15.q) v(xn15.qb)

* run three operations, or two at 1.32 V, where the unassisted write is not needed
* The internal step is capped at 50 ps: against 20 ps the figures move by under 0.5 mV and 0.1 ps.
if run_vdd gt 1.1
  let stop = t_second + t_tail
else
  let stop = t_third + t_tail
end
tran 20p $&stop 0 50p
rusage time

* probes at the end of the run
let last = length(time) - 1
let c_boost_ff = -i(vprobe_cb)[last] / 1e7 * 1e15
let write_path_ohm = -0.05 / i(vprobe_bl)[last]
set wr_singlescale
set wr_vecnames
wrdata probes.dat c_boost_ff write_path_ohm

* waveforms of the written column and the word
let supply = v(vdd)
let vddp = v(vddp)
let pre_n = v(pre_n)
let wl = v(wl15)
let q = v(xcol.xcell15_q)
let qb = v(xcol.xcell15_qb)
let bl = v(bl)
let blb = v(blb)
let bit_en = v(bit_en)
let pg = v(xcol.xdriver.pass)
let u0q = v(xcol.xcell0_q)
let u0qb = v(xcol.xcell0_qb)
let u1q = v(xcol.xcell1_q)
let u1qb = v(xcol.xcell1_qb)
let u2q = v(xcol.xcell2_q)
let u2qb = v(xcol.xcell2_qb)
let u3q = v(xcol.xcell3_q)
let u3qb = v(xcol.xcell3_qb)
let u4q = v(xcol.xcell4_q)
let u4qb = v(xcol.xcell4_qb)
let u5q = v(xcol.xcell5_q)
let u5qb = v(xcol.xcell5_qb)
let u6q = v(xcol.xcell6_q)
let u6qb = v(xcol.xcell6_qb)
let u7q = v(xcol.xcell7_q)
let u7qb = v(xcol.xcell7_qb)
let u8q = v(xcol.xcell8_q)
let u8qb = v(xcol.xcell8_qb)
let u9q = v(xcol.xcell9_q)
let u9qb = v(xcol.xcell9_qb)
let u10q = v(xcol.xcell10_q)
let u10qb = v(xcol.xcell10_qb)
let u11q = v(xcol.xcell11_q)
let u11qb = v(xcol.xcell11_qb)
let u12q = v(xcol.xcell12_q)
let u12qb = v(xcol.xcell12_qb)
let u13q = v(xcol.xcell13_q)
let u13qb = v(xcol.xcell13_qb)
let u14q = v(xcol.xcell14_q)
let u14qb = v(xcol.xcell14_qb)
let n1q = v(xn1.q)
let n1qb = v(xn1.qb)
let n2q = v(xn2.q)
let n2qb = v(xn2.qb)
let n3q = v(xn3.q)
let n3qb = v(xn3.qb)
let n4q = v(xn4.q)
let n4qb = v(xn4.qb)
let n5q = v(xn5.q)
let n5qb = v(xn5.qb)
let n6q = v(xn6.q)
let n6qb = v(xn6.qb)
let n7q = v(xn7.q)
let n7qb = v(xn7.qb)
let n8q = v(xn8.q)
let n8qb = v(xn8.qb)
let n9q = v(xn9.q)
let n9qb = v(xn9.qb)
let n10q = v(xn10.q)
let n10qb = v(xn10.qb)
let n11q = v(xn11.q)
let n11qb = v(xn11.qb)
let n12q = v(xn12.q)
let n12qb = v(xn12.qb)
let n13q = v(xn13.q)
let n13qb = v(xn13.qb)
let n14q = v(xn14.q)
let n14qb = v(xn14.qb)
let n15q = v(xn15.q)
let n15qb = v(xn15.qb)
wrdata write.dat supply vddp pre_n wl q qb bl blb bit_en pg u0q u0qb u1q u1qb u2q u2qb u3q u3qb u4q u4qb u5q u5qb u6q u6qb u7q u7qb u8q u8qb u9q u9qb u10q u10qb u11q u11qb u12q u12qb u13q u13qb u14q u14qb n1q n1qb n2q n2qb n3q n3qb n4q n4qb n5q n5qb n6q n6qb n7q n7qb n8q n8qb n9q n9qb n10q n10qb n11q n11qb n12q n12qb n13q n13qb n14q n14qb n15q n15qb
.endc
.end
