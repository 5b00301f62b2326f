rionblsram write bench

.include ../spice/column.spice
.include ../spice/row_decoder.spice

* operation starts (WLEN rise): assisted write of 0, then the same cell written back to 1 with the assist off
.param t1=2n t2=6.8n tedge=50p

* supplies, macro and pin drivers apart
Vdd vdd 0 {vdd}
Vpin vpin 0 {vdd}

* pin sources into kit buffers
Vwlen_in wlen_in 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t1+1.6n} {vdd} {t1+1.6n+tedge} 0
+ {t2} 0 {t2+tedge} {vdd} {t2+1.6n} {vdd} {t2+1.6n+tedge} 0)
Vpre_in pre_in 0 pwl(0 0 {t1-0.8n} 0 {t1-0.8n+tedge} {vdd} {t1+2.4n} {vdd} {t1+2.4n+tedge} 0
+ {t2-0.8n} 0 {t2-0.8n+tedge} {vdd} {t2+2.4n} {vdd} {t2+2.4n+tedge} 0)
Vwe_in we_in 0 pwl(0 0 {t1-0.8n} 0 {t1-0.8n+tedge} {vdd} {t1+2.4n} {vdd} {t1+2.4n+tedge} 0
+ {t2-0.8n} 0 {t2-0.8n+tedge} {vdd} {t2+2.4n} {vdd} {t2+2.4n+tedge} 0)
Vnsel_in nsel_in 0 pwl(0 0 {t1-0.8n} 0 {t1-0.8n+tedge} {vdd} {t1+1.6n} {vdd} {t1+1.6n+tedge} 0
+ {t2-0.8n} 0 {t2-0.8n+tedge} {vdd} {t2+1.6n} {vdd} {t2+1.6n+tedge} 0)
Vassist_in assist_in 0 pwl(0 {vdd} {t2-0.8n} {vdd} {t2-0.8n+tedge} 0)
Vd_in d_in 0 pwl(0 0 {t2-0.8n} 0 {t2-0.8n+tedge} {vdd})
Xbuf_wlen wlen wlen_in vpin 0 sg13g2_buf_4
Xbuf_pre pre_n pre_in vpin 0 sg13g2_buf_4
Xbuf_we we we_in vpin 0 sg13g2_buf_4
Xbuf_nsel nsel nsel_in vpin 0 sg13g2_buf_4
Xbuf_assist assist assist_in vpin 0 sg13g2_buf_4
Xbuf_d d d_in vpin 0 sg13g2_buf_4
Xbuf_sae sae 0 vpin 0 sg13g2_buf_4

* row 15 selected
Xdecoder vpin vpin vpin vpin wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder

* boost generator
Xboost wlen we assist pre_n rel bit_en rwl vdd 0 boost_generator

* the written column
Xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n nsel d rel bit_en sae q vdd vdd vdd 0 column

* every cell of the column holds 1, so the unselected cells' high nodes face the bit line that goes low
* Initial conditions alone: with nodesets on the same nodes as well, the operating point of one
* sample at ss 1.32 V failed.
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell1.q)={vdd} v(xcol.xcell2.q)={vdd} v(xcol.xcell3.q)={vdd} v(xcol.xcell4.q)={vdd} v(xcol.xcell5.q)={vdd} v(xcol.xcell6.q)={vdd} v(xcol.xcell7.q)={vdd} v(xcol.xcell8.q)={vdd} v(xcol.xcell9.q)={vdd} v(xcol.xcell10.q)={vdd} v(xcol.xcell11.q)={vdd} v(xcol.xcell12.q)={vdd} v(xcol.xcell13.q)={vdd} v(xcol.xcell14.q)={vdd} v(xcol.xcell15.q)={vdd}
.ic v(xcol.xcell0.qb)=0 v(xcol.xcell1.qb)=0 v(xcol.xcell2.qb)=0 v(xcol.xcell3.qb)=0 v(xcol.xcell4.qb)=0 v(xcol.xcell5.qb)=0 v(xcol.xcell6.qb)=0 v(xcol.xcell7.qb)=0 v(xcol.xcell8.qb)=0 v(xcol.xcell9.qb)=0 v(xcol.xcell10.qb)=0 v(xcol.xcell11.qb)=0 v(xcol.xcell12.qb)=0 v(xcol.xcell13.qb)=0 v(xcol.xcell14.qb)=0 v(xcol.xcell15.qb)=0
.ic v(xn1.q)=0 v(xn2.q)=0 v(xn3.q)=0 v(xn4.q)=0 v(xn5.q)=0 v(xn6.q)=0 v(xn7.q)=0 v(xn8.q)=0 v(xn9.q)=0 v(xn10.q)=0 v(xn11.q)=0 v(xn12.q)=0 v(xn13.q)=0 v(xn14.q)=0 v(xn15.q)=0

* boost capacitance, from a small-signal probe of a lone capacitor
Iprobe_cb 0 cbp dc 0 ac 1
XCprobe cbp 0 cap_cmim w={boost_side} l={boost_side}
Rprobe_cb cbp 0 1g


* the other 15 columns of row 15, masked
Xn1 wl15 pre_n rel bit_en vdd 0 neighbour
Xn2 wl15 pre_n rel bit_en vdd 0 neighbour
Xn3 wl15 pre_n rel bit_en vdd 0 neighbour
Xn4 wl15 pre_n rel bit_en vdd 0 neighbour
Xn5 wl15 pre_n rel bit_en vdd 0 neighbour
Xn6 wl15 pre_n rel bit_en vdd 0 neighbour
Xn7 wl15 pre_n rel bit_en vdd 0 neighbour
Xn8 wl15 pre_n rel bit_en vdd 0 neighbour
Xn9 wl15 pre_n rel bit_en vdd 0 neighbour
Xn10 wl15 pre_n rel bit_en vdd 0 neighbour
Xn11 wl15 pre_n rel bit_en vdd 0 neighbour
Xn12 wl15 pre_n rel bit_en vdd 0 neighbour
Xn13 wl15 pre_n rel bit_en vdd 0 neighbour
Xn14 wl15 pre_n rel bit_en vdd 0 neighbour
Xn15 wl15 pre_n rel bit_en vdd 0 neighbour

* wordline, release and boost wires, 48 um each
Cwl15 wl15 0 7f
Crel rel 0 7f
Cbit_en bit_en 0 7f

* A masked column reduced to its row-15 cell and periphery. The 15 cells left out and
* the Metal2 wire are a fixed 11 fF on each bit line.
.subckt neighbour wl pre_n rel bit_en vdd vss
Xcell bl blb wl q qb vdd vss vss bitcell
Xpre bl blb pre_n vdd vss precharge
Xdriver bl blb vss vss rel vdd vss write_driver
XCb bl bit_en cap_cmim w={boost_side} l={boost_side}
XCbb blb bit_en cap_cmim w={boost_side} l={boost_side}
Cbl bl vss 11f
Cblb blb vss 11f
.ends

.control
ac lin 1 1g 1g
let c_boost_ff = imag(1/v(cbp)) / (2 * pi * 1e9) * 1e15
set wr_singlescale
set wr_vecnames
wrdata boost_cap.dat c_boost_ff

save v(vdd) v(wl15) v(bl) v(blb) v(bit_en) v(xcol.xdriver.pass) v(xcol.xcell0.q) v(xcol.xcell0.qb) v(xcol.xcell1.q) v(xcol.xcell1.qb) v(xcol.xcell2.q) v(xcol.xcell2.qb) v(xcol.xcell3.q) v(xcol.xcell3.qb) v(xcol.xcell4.q) v(xcol.xcell4.qb) v(xcol.xcell5.q) v(xcol.xcell5.qb) v(xcol.xcell6.q) v(xcol.xcell6.qb) v(xcol.xcell7.q) v(xcol.xcell7.qb) v(xcol.xcell8.q) v(xcol.xcell8.qb) v(xcol.xcell9.q) v(xcol.xcell9.qb) v(xcol.xcell10.q) v(xcol.xcell10.qb) v(xcol.xcell11.q) v(xcol.xcell11.qb) v(xcol.xcell12.q) v(xcol.xcell12.qb) v(xcol.xcell13.q) v(xcol.xcell13.qb) v(xcol.xcell14.q) v(xcol.xcell14.qb) v(xcol.xcell15.q) v(xcol.xcell15.qb)
tran 20p 10n
let supply = v(vdd)
let wl = v(wl15)
let q = v(xcol.xcell15.q)
let qb = v(xcol.xcell15.qb)
let bl = v(bl)
let blb = v(blb)
let bit_en = v(bit_en)
let pg = v(xcol.xdriver.pass)
let u0q = v(xcol.xcell0.q)
let u0qb = v(xcol.xcell0.qb)
let u1q = v(xcol.xcell1.q)
let u1qb = v(xcol.xcell1.qb)
let u2q = v(xcol.xcell2.q)
let u2qb = v(xcol.xcell2.qb)
let u3q = v(xcol.xcell3.q)
let u3qb = v(xcol.xcell3.qb)
let u4q = v(xcol.xcell4.q)
let u4qb = v(xcol.xcell4.qb)
let u5q = v(xcol.xcell5.q)
let u5qb = v(xcol.xcell5.qb)
let u6q = v(xcol.xcell6.q)
let u6qb = v(xcol.xcell6.qb)
let u7q = v(xcol.xcell7.q)
let u7qb = v(xcol.xcell7.qb)
let u8q = v(xcol.xcell8.q)
let u8qb = v(xcol.xcell8.qb)
let u9q = v(xcol.xcell9.q)
let u9qb = v(xcol.xcell9.qb)
let u10q = v(xcol.xcell10.q)
let u10qb = v(xcol.xcell10.qb)
let u11q = v(xcol.xcell11.q)
let u11qb = v(xcol.xcell11.qb)
let u12q = v(xcol.xcell12.q)
let u12qb = v(xcol.xcell12.qb)
let u13q = v(xcol.xcell13.q)
let u13qb = v(xcol.xcell13.qb)
let u14q = v(xcol.xcell14.q)
let u14qb = v(xcol.xcell14.qb)
wrdata write.dat supply wl q qb bl blb bit_en pg u0q u0qb u1q u1qb u2q u2qb u3q u3qb u4q u4qb u5q u5qb u6q u6qb u7q u7qb u8q u8qb u9q u9qb u10q u10qb u11q u11qb u12q u12qb u13q u13qb u14q u14qb
.endc
.end
