rionblsram column write bench

* operation start (WLEN rise at the wordline buffer input) and pin edge time
.param t1=2n tedge=50p
.csparam t_start={t1} half_supply={vdd/2}

* supplies, column and pin drivers apart
Vdd vdd 0 {vdd}
Vpin vpin 0 {vdd}

* pin sources into kit buffers
* REL leads BIT_EN by 80 ps at the buffer inputs, so that the write driver's NOR2 has the
* pass gates off before the boost edge, as the boost generator's one-stage offset does.
Vwl_in wl_in 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t1+1.6n} {vdd} {t1+1.6n+tedge} 0)
Vpre_in pre_in 0 pwl(0 0 {t1-0.8n} 0 {t1-0.8n+tedge} {vdd} {t1+2.4n} {vdd} {t1+2.4n+tedge} 0)
Vnsel_in nsel_in 0 pwl(0 0 {t1-0.8n} 0 {t1-0.8n+tedge} {vdd} {t1+1.6n} {vdd} {t1+1.6n+tedge} 0)
Vrel_in rel_in 0 pwl(0 0 {t1+0.72n} 0 {t1+0.72n+tedge} {vdd} {t1+2.4n} {vdd} {t1+2.4n+tedge} 0)
Vbit_en_in bit_en_in 0 pwl(0 {vdd} {t1+0.8n} {vdd} {t1+0.8n+tedge} 0 {t1+2.4n} 0 {t1+2.4n+tedge} {vdd})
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
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell1.q)={vdd} v(xcol.xcell2.q)={vdd} v(xcol.xcell3.q)={vdd} v(xcol.xcell4.q)={vdd} v(xcol.xcell5.q)={vdd} v(xcol.xcell6.q)={vdd} v(xcol.xcell7.q)={vdd} v(xcol.xcell8.q)={vdd} v(xcol.xcell9.q)={vdd} v(xcol.xcell10.q)={vdd} v(xcol.xcell11.q)={vdd} v(xcol.xcell12.q)={vdd} v(xcol.xcell13.q)={vdd} v(xcol.xcell14.q)={vdd} v(xcol.xcell15.q)={vdd}
.ic v(xcol.xcell0.qb)=0 v(xcol.xcell1.qb)=0 v(xcol.xcell2.qb)=0 v(xcol.xcell3.qb)=0 v(xcol.xcell4.qb)=0 v(xcol.xcell5.qb)=0 v(xcol.xcell6.qb)=0 v(xcol.xcell7.qb)=0 v(xcol.xcell8.qb)=0 v(xcol.xcell9.qb)=0 v(xcol.xcell10.qb)=0 v(xcol.xcell11.qb)=0 v(xcol.xcell12.qb)=0 v(xcol.xcell13.qb)=0 v(xcol.xcell14.qb)=0 v(xcol.xcell15.qb)=0

.control
set num_threads=1
save v(wl15) v(bl) v(blb) v(bit_en) v(xcol.xcell15.q) v(xcol.xcell15.qb)
tran 5p 5n

* wordline rise to storage-node crossing
let t_end = t_start + 1.6e-9
meas tran t_wl when v(wl15)=half_supply rise=1
meas tran t_cross when v(xcol.xcell15.q)=v(xcol.xcell15.qb) fall=1
meas tran bl_min min v(bl) from=t_start to=t_end
let write_time_ns = (t_cross - t_wl) * 1e9
let undershoot_mv = bl_min * 1e3
print write_time_ns
print undershoot_mv
.endc
.end
