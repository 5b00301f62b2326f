rionblsram column write bench

* operation start (WLEN time of the macro's pins), row path delay and pin edge time
* The wordline rises t_row after the WLEN time, where the macro's predecoder and row driver put it
* at ss 1.0 V, so that the write driver has as long to pull the bit line down as in the macro. With
* the wordline at the WLEN time the bit line was still at 0.43 V when the wordline rose at ss, and
* the write time read 0.276 ns against 0.15 to 0.20 ns on the write bench's 40 samples. It now reads
* below the write bench, since a kit buffer with no row load drives the wordline and VDDP has no header.
.param t1=2n t_row=0.4n tedge=50p
.csparam t_start={t1+t_row} half_supply={vdd/2}

* supplies, column and pin drivers apart
Vdd vdd 0 {vdd}
Vpin vpin 0 {vdd}

* pin sources into kit buffers
* REL leads BIT_EN by 80 ps at the buffer inputs, so that the write driver's NOR2 has the
* pass gates off before the boost edge, as the boost generator's one-stage offset does.
Vwl_in wl_in 0 pwl(0 0 {t1+t_row} 0 {t1+t_row+tedge} {vdd} {t1+t_row+1.6n} {vdd} {t1+t_row+1.6n+tedge} 0)
Vpre_in pre_in 0 pwl(0 0 {t1-0.8n} 0 {t1-0.8n+tedge} {vdd} {t1+2.4n} {vdd} {t1+2.4n+tedge} 0)
Vnsel_in nsel_in 0 pwl(0 0 {t1-0.8n} 0 {t1-0.8n+tedge} {vdd} {t1+1.6n} {vdd} {t1+1.6n+tedge} 0)
Vrel_in rel_in 0 pwl(0 0 {t1+t_row+0.72n} 0 {t1+t_row+0.72n+tedge} {vdd} {t1+2.4n} {vdd} {t1+2.4n+tedge} 0)
Vbit_en_in bit_en_in 0 pwl(0 {vdd} {t1+t_row+0.8n} {vdd} {t1+t_row+0.8n+tedge} 0 {t1+2.4n} 0 {t1+2.4n+tedge} {vdd})
Xbuf_wl wl15 wl_in vpin 0 sg13g2_buf_4
Xbuf_pre pre_n pre_in vpin 0 sg13g2_buf_4
Xbuf_nsel nsel nsel_in vpin 0 sg13g2_buf_2
Xbuf_d d 0 vpin 0 sg13g2_buf_2
Xbuf_rel rel rel_in vpin 0 sg13g2_buf_2
Xbuf_bit_en bit_en bit_en_in vpin 0 sg13g2_buf_2
Xbuf_sae sae 0 vpin 0 sg13g2_buf_1
Xbuf_stby stby_n vpin vpin 0 sg13g2_buf_1
Xbuf_idle wl_idle 0 vpin 0 sg13g2_buf_2

* the drawn column, far cell (row 15) written with 0 while the other rows stay closed
Xcol bl blb wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle wl_idle
+ wl_idle wl_idle wl_idle wl15 pre_n nsel d rel bit_en sae q stby_n vdd vdd 0 column

* Every cell holds 1, so the unselected cells' high nodes face the bit line that goes low.
.ic v(xcol.xcell0_q)={vdd} v(xcol.xcell1_q)={vdd} v(xcol.xcell2_q)={vdd} v(xcol.xcell3_q)={vdd} v(xcol.xcell4_q)={vdd} v(xcol.xcell5_q)={vdd} v(xcol.xcell6_q)={vdd} v(xcol.xcell7_q)={vdd} v(xcol.xcell8_q)={vdd} v(xcol.xcell9_q)={vdd} v(xcol.xcell10_q)={vdd} v(xcol.xcell11_q)={vdd} v(xcol.xcell12_q)={vdd} v(xcol.xcell13_q)={vdd} v(xcol.xcell14_q)={vdd} v(xcol.xcell15_q)={vdd}
.ic v(xcol.xcell0_qb)=0 v(xcol.xcell1_qb)=0 v(xcol.xcell2_qb)=0 v(xcol.xcell3_qb)=0 v(xcol.xcell4_qb)=0 v(xcol.xcell5_qb)=0 v(xcol.xcell6_qb)=0 v(xcol.xcell7_qb)=0 v(xcol.xcell8_qb)=0 v(xcol.xcell9_qb)=0 v(xcol.xcell10_qb)=0 v(xcol.xcell11_qb)=0 v(xcol.xcell12_qb)=0 v(xcol.xcell13_qb)=0 v(xcol.xcell14_qb)=0 v(xcol.xcell15_qb)=0

.control
set num_threads=1
save v(wl15) v(bl) v(blb) v(bit_en) v(xcol.xcell15_q) v(xcol.xcell15_qb)
tran 5p 5n

* wordline rise to storage-node crossing
let t_end = t_start + 1.6e-9
meas tran t_wl when v(wl15)=half_supply rise=1
meas tran t_cross when v(xcol.xcell15_q)=v(xcol.xcell15_qb) fall=1
meas tran bl_min min v(bl) from=t_start to=t_end
let write_time_ns = (t_cross - t_wl) * 1e9
let undershoot_mv = bl_min * 1e3
print write_time_ns
print undershoot_mv
.endc
.end
