rionblsram standby leakage bench

.include ../spice/rionblsram.spice

* supplies, macro and pin drivers apart
Vdd vdd 0 {vdd}
Vpin vpin 0 {vdd}
Vhigh high 0 {vdd}

* pins as the sequencer leaves them in standby: STBY and PRE_N high, the rest low
Xbuf_stby stby high vpin 0 sg13g2_buf_4
Xbuf_pre pre_n high vpin 0 sg13g2_buf_4
Xbuf_wlen wlen 0 vpin 0 sg13g2_buf_4
Xbuf_we we 0 vpin 0 sg13g2_buf_4
Xbuf_assist assist 0 vpin 0 sg13g2_buf_4
Xbuf_sae sae 0 vpin 0 sg13g2_buf_4
Xbuf_nsel nsel 0 vpin 0 sg13g2_buf_4
Xbuf_a0 a0 0 vpin 0 sg13g2_buf_4
Xbuf_a1 a1 0 vpin 0 sg13g2_buf_4
Xbuf_a2 a2 0 vpin 0 sg13g2_buf_4
Xbuf_a3 a3 0 vpin 0 sg13g2_buf_4

Xmacro a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ nsel nsel nsel nsel nsel nsel nsel nsel nsel nsel nsel nsel nsel nsel nsel nsel
+ we assist wlen pre_n sae stby q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 rionblsram

* Data pins, output loads, the stored checkerboard and the saved nodes come from the generator.
* Every cell's high node is held through the operating point, since nodesets alone let the
* solver settle all 256 cells at their metastable point. The rails are held near their settled
* levels too: with the storage nodes held alone, the operating point of a mismatch sample ran
* for minutes in gmin stepping. The transient then lets VSSA and VDDP settle, which takes
* about 0.5 us at ff 85 C, and measure/leakage.py prints how far they still move.
.include generated/leakage.inc

.control
* The periphery's share is the current through the header, which feeds VDDP, and
* through the switch's own drivers on VDD. The columns are extracted, so their devices
* can't be probed, and the columns' share is the rest of the supply current.
save i(vdd) @n.xmacro.xswitch.xmheader.nsg13_lv_pmos[ids] @n.xmacro.xswitch.xmstby_p.nsg13_lv_pmos[ids] @n.xmacro.xswitch.xmgate_p.nsg13_lv_pmos[ids]

* The operating point holds the stored states and the rails. Gmin stepping is skipped, since it
* ran for minutes on some mismatch samples and failed on others. Source stepping finds the
* point on 39 of the 40 samples at ff, and on the last ngspice settles it by its transient op,
* which needs source stepping's full run before it: after ten steps it failed on a sample.
* The log of each run shows which method found its point, and flipped_cells any cell it lost.
option klu gminsteps=0 noopiter
tran 20n 2u

* current over the last 0.5 us, once the rails have settled
meas tran supply_current avg i(vdd) from=1.5u to=2u
let leakage_na = -supply_current / 256 * 1e9
let last = length(time) - 1
let switch_current = abs(@n.xmacro.xswitch.xmheader.nsg13_lv_pmos[ids][last])
let switch_current = switch_current + abs(@n.xmacro.xswitch.xmstby_p.nsg13_lv_pmos[ids][last])
let switch_current = switch_current + abs(@n.xmacro.xswitch.xmgate_p.nsg13_lv_pmos[ids][last])
let periphery_na = switch_current / 256 * 1e9
let columns_na = leakage_na - periphery_na
print leakage_na columns_na periphery_na

* rails and storage nodes
set wr_singlescale
set wr_vecnames
wrdata leakage.dat all
.endc
.end
