rionblsram boost generator and row decoder bench

.include ../spice/row_decoder.spice
* for the boost capacitor's size
.include ../spice/column.spice

* operations start at WLEN rise: assisted write, unassisted write, read
.param t1=1.2n t2=6n t3=10.8n tedge=50p

* supplies, macro and pin drivers apart
Vdd vdd 0 {vdd}
Vpin vpin 0 {vdd}

* pin sources, timed from each WLEN rise
Vwlen_in wlen_in 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t1+1.6n} {vdd} {t1+1.6n+tedge} 0
+ {t2} 0 {t2+tedge} {vdd} {t2+1.6n} {vdd} {t2+1.6n+tedge} 0 {t3} 0 {t3+tedge} {vdd} {t3+1.6n} {vdd} {t3+1.6n+tedge} 0)
Vpre_in pre_in 0 pwl(0 0 {t1-0.8n} 0 {t1-0.8n+tedge} {vdd} {t1+2.4n} {vdd} {t1+2.4n+tedge} 0
+ {t2-0.8n} 0 {t2-0.8n+tedge} {vdd} {t2+2.4n} {vdd} {t2+2.4n+tedge} 0
+ {t3-0.8n} 0 {t3-0.8n+tedge} {vdd} {t3+2.4n} {vdd} {t3+2.4n+tedge} 0)
Vwe_in we_in 0 pwl(0 0 {t1-0.8n} 0 {t1-0.8n+tedge} {vdd} {t1+2.4n} {vdd} {t1+2.4n+tedge} 0
+ {t2-0.8n} 0 {t2-0.8n+tedge} {vdd} {t2+2.4n} {vdd} {t2+2.4n+tedge} 0)
Vnsel_in nsel_in 0 pwl(0 0 {t1-0.8n} 0 {t1-0.8n+tedge} {vdd} {t1+1.6n} {vdd} {t1+1.6n+tedge} 0
+ {t2-0.8n} 0 {t2-0.8n+tedge} {vdd} {t2+1.6n} {vdd} {t2+1.6n+tedge} 0)
Vassist_in assist_in 0 pwl(0 0 {t1-0.8n} 0 {t1-0.8n+tedge} {vdd} {t2-0.8n} {vdd} {t2-0.8n+tedge} 0
+ {t3-0.8n} 0 {t3-0.8n+tedge} {vdd})
Vaddress_in address_in 0 pwl(0 0 {t1-0.8n} 0 {t1-0.8n+tedge} {vdd})
Vdata_in data_in 0 pwl(0 0 {t1-0.8n} 0 {t1-0.8n+tedge} {vdd})
Xbuf_wlen wlen wlen_in vpin 0 sg13g2_buf_4
Xbuf_pre pre_n pre_in vpin 0 sg13g2_buf_4
Xbuf_we we we_in vpin 0 sg13g2_buf_2
Xbuf_assist assist assist_in vpin 0 sg13g2_buf_2
Xbuf_nsel nsel nsel_in vpin 0 sg13g2_buf_2
Xbuf_a0 a0 address_in vpin 0 sg13g2_buf_2
Xbuf_a1 a1 address_in vpin 0 sg13g2_buf_2
Xbuf_a2 a2 address_in vpin 0 sg13g2_buf_2
Xbuf_a3 a3 address_in vpin 0 sg13g2_buf_2
Xbuf_d1 d1 data_in vpin 0 sg13g2_buf_2
Xbuf_d0 d0 0 vpin 0 sg13g2_buf_2

* row 15 selected
Xdecoder a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder

* boost generator
Xboost wlen we assist pre_n rel bit_en rwl vdd 0 boost_generator

* Each column is cut down to its row-15 cell and its periphery, with the other 15 cells
* and the Metal2 wire left as a fixed 11 fF on each bit line.
.subckt column_slice wl pre_n d nsel rel bit_en vdd vss
Xcell bl blb wl q qb vdd vss vss bitcell
Xprecharge bl blb pre_n vdd vss precharge
Xdriver bl blb d nsel rel vdd vss write_driver
XCb bl bit_en cap_cmim w={boost_side} l={boost_side}
XCbb blb bit_en cap_cmim w={boost_side} l={boost_side}
Cbl bl vss 11f
Cblb blb vss 11f
.ends

* 16 columns, written with 1 and 0 in turn, slice 15 farthest from the boost generator
Xslice0 wl15 pre_n d0 nsel rel bit_en vdd 0 column_slice
Xslice1 wl15 pre_n d1 nsel rel bit_en vdd 0 column_slice
Xslice2 wl15 pre_n d0 nsel rel bit_en vdd 0 column_slice
Xslice3 wl15 pre_n d1 nsel rel bit_en vdd 0 column_slice
Xslice4 wl15 pre_n d0 nsel rel bit_en vdd 0 column_slice
Xslice5 wl15 pre_n d1 nsel rel bit_en vdd 0 column_slice
Xslice6 wl15 pre_n d0 nsel rel bit_en vdd 0 column_slice
Xslice7 wl15 pre_n d1 nsel rel bit_en vdd 0 column_slice
Xslice8 wl15 pre_n d0 nsel rel bit_en vdd 0 column_slice
Xslice9 wl15 pre_n d1 nsel rel bit_en vdd 0 column_slice
Xslice10 wl15 pre_n d0 nsel rel bit_en vdd 0 column_slice
Xslice11 wl15 pre_n d1 nsel rel bit_en vdd 0 column_slice
Xslice12 wl15 pre_n d0 nsel rel bit_en vdd 0 column_slice
Xslice13 wl15 pre_n d1 nsel rel bit_en vdd 0 column_slice
Xslice14 wl15 pre_n d0 nsel rel bit_en vdd 0 column_slice
Xslice15 wl15 pre_n d1 nsel rel bit_en vdd 0 column_slice

* start every cell opposite to its data, so that the first write flips it
.ic v(xslice0.q)={vdd} v(xslice2.q)={vdd} v(xslice4.q)={vdd} v(xslice6.q)={vdd}
+ v(xslice8.q)={vdd} v(xslice10.q)={vdd} v(xslice12.q)={vdd} v(xslice14.q)={vdd}
+ v(xslice1.q)=0 v(xslice3.q)=0 v(xslice5.q)=0 v(xslice7.q)=0
+ v(xslice9.q)=0 v(xslice11.q)=0 v(xslice13.q)=0 v(xslice15.q)=0

* wordline, release and boost wires, 48 um each
Cwl0 wl0 0 7f
Cwl1 wl1 0 7f
Cwl2 wl2 0 7f
Cwl3 wl3 0 7f
Cwl4 wl4 0 7f
Cwl5 wl5 0 7f
Cwl6 wl6 0 7f
Cwl7 wl7 0 7f
Cwl8 wl8 0 7f
Cwl9 wl9 0 7f
Cwl10 wl10 0 7f
Cwl11 wl11 0 7f
Cwl12 wl12 0 7f
Cwl13 wl13 0 7f
Cwl14 wl14 0 7f
Cwl15 wl15 0 7f
Crel rel 0 7f
Cbit_en bit_en 0 7f

.control
set num_threads=1
save v(vdd) v(wlen) v(pre_n) v(wl15) v(bit_en) v(rel) v(xslice15.xdriver.pass) v(rwl)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14)
tran 2p 14.2n

* thresholds from the supply
let supply = v(vdd)
let low = 0.1 * supply[0]
let half = 0.5 * supply[0]
let high = 0.9 * supply[0]
let t2 = 6e-9

* edges of the assisted write
meas tran t_wlen_rise when v(wlen)=$&half rise=1
meas tran t_wl_rise when v(wl15)=$&half rise=1
meas tran t_replica_rise when v(rwl)=$&half rise=1
meas tran t_boost_start when v(bit_en)=$&high td=$&t_wl_rise fall=1
meas tran t_boost_half when v(bit_en)=$&half td=$&t_wl_rise fall=1
meas tran t_boost_end when v(bit_en)=$&low td=$&t_wl_rise fall=1
meas tran t_wlen_fall when v(wlen)=$&half fall=1
meas tran t_wl_fall when v(wl15)=$&half fall=1
meas tran bit_en_sag min v(bit_en) from=0 to=$&t_wl_rise

* release at the far column
meas tran t_pass_half when v(xslice15.xdriver.pass)=$&half td=$&t_wl_rise fall=1
meas tran t_pass_off when v(xslice15.xdriver.pass)=0.3 td=$&t_wl_rise fall=1

* return in precharge, checked when the next PRE_N rises
meas tran t_pre_fall when v(pre_n)=$&half fall=1
meas tran t_bit_en_back when v(bit_en)=$&high td=$&t_pre_fall rise=1
meas tran t_rel_back when v(rel)=$&low td=$&t_pre_fall fall=1
meas tran bit_en_next find v(bit_en) at=5.2n
meas tran rel_next find v(rel) at=5.2n

* no boost with ASSIST low, nor in a read
meas tran bit_en_min_idle min v(bit_en) from=$&t2 to=14.2n
meas tran rel_max_idle max v(rel) from=$&t2 to=14.2n

* unselected rows stay low
let wl_unselected = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let peak = vecmax(v(wl$row))
  let wl_unselected = 0.5 * (wl_unselected + peak + abs(wl_unselected - peak))
end

* report
let t_wl_ns = (t_wl_rise - t_wlen_rise) * 1e9
let replica_skew_ps = (t_replica_rise - t_wl_rise) * 1e12
let bit_en_delay_ns = (t_boost_half - t_wl_rise) * 1e9
let bit_en_fall_ps = (t_boost_end - t_boost_start) * 1e12
let window_margin_ns = (t_wlen_fall - t_boost_half) * 1e9
let wl_fall_ns = (t_wl_fall - t_wlen_fall) * 1e9
let release_gap_ps = (t_boost_half - t_pass_half) * 1e12
let release_lead_ps = (t_boost_start - t_pass_off) * 1e12
let bit_en_sag_mv = (supply[0] - bit_en_sag) * 1e3
let bit_en_reset_ns = (t_bit_en_back - t_pre_fall) * 1e9
let rel_reset_ns = (t_rel_back - t_pre_fall) * 1e9
let returned = (bit_en_next gt high) & (rel_next lt low)
let false_boosts = (bit_en_min_idle lt half) + (rel_max_idle gt half)
let wl_unselected_mv = wl_unselected * 1e3
print t_wl_ns wl_fall_ns replica_skew_ps bit_en_delay_ns bit_en_fall_ps window_margin_ns
print release_gap_ps release_lead_ps bit_en_sag_mv bit_en_reset_ns rel_reset_ns
print returned false_boosts wl_unselected_mv
.endc
.end
