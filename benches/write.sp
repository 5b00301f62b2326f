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

* Every cell of the column holds 1, so the unselected cells' high nodes face the bit line that goes low.
* The neighbours' cells hold 0 and are written with the opposite data, so every bit of the word flips.
* Initial conditions alone: with nodesets on the same nodes as well, the operating point of one
* sample at ss 1.32 V failed.
.include generated/write.inc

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

* short names for the written cell and its lines, written with every saved cell of the column and the word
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
wrdata write.dat all
.endc
.end
