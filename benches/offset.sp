rionblsram sense-amplifier offset, split $step_mv mV
.include "$header"
.include "$netlist"
.include "$stdcells"

.param step=$step
Vdd vdd 0 {vdd}

* Bit lines behind a source resistance, precharged and then split around a level
* 50 mV under the supply, as a read that just meets its 100 mV split leaves them.
Vbl bl_source 0 PWL(0 {vdd} 0.2n {vdd} 0.5n {vdd - 0.05 + step / 2})
Vblb blb_source 0 PWL(0 {vdd} 0.2n {vdd} 0.5n {vdd - 0.05 - step / 2})
XRbl bl_source bl 0 rppd w=0.5u l=4u
XRblb blb_source blb 0 rppd w=0.5u l=4u
Cbl bl 0 14f
Cblb blb 0 14f

* sense enable and output load as in the column
Vsae sae_in 0 PWL(0 0 0.975n 0 1.025n {vdd})
Xsae_buffer sae sae_in vdd 0 sg13g2_buf_2
Xsense bl blb sae q vdd vdd 0 sense_amp
Xq_buffer q_out q vdd 0 sg13g2_buf_2

* Start Q opposite to the side that the split favours, so that a decision must move it.
.ic $initial

.control
set num_threads=1
* Steps of at most 10 ps, where the 1 ps print step had capped them at 1 ps, gave the same
* offsets within one bisection step (0.3 mV, tt, three samples) in a quarter of the time.
tran 1p 3.5n 0 10p
meas tran q_end find v(q) at=3.4n
meas tran sense_end find v(xsense.sense) at=3.4n
meas tran sense_b_end find v(xsense.sense_b) at=3.4n
meas tran supply find v(vdd) at=3.4n
.endc
.end
