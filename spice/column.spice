* rionblsram column

* boost capacitor side, shared with the write bench's copies of it
.param boost_side=1.5u
.include row_tracks.spice

.subckt column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N NSEL D REL BIT_EN SAE Q STBY_N VDD VDDP VSS

* bit cells, row 0 next to the periphery and row 15 at the far end
* Storage nodes are named after their cell, so that a testbench probes them as v(xcol.xcell15_q).
Xcell0 BL BLB WL0 xcell0_q xcell0_qb VDD VSSA VSS bitcell
Xcell1 BL BLB WL1 xcell1_q xcell1_qb VDD VSSA VSS bitcell
Xcell2 BL BLB WL2 xcell2_q xcell2_qb VDD VSSA VSS bitcell
Xcell3 BL BLB WL3 xcell3_q xcell3_qb VDD VSSA VSS bitcell
Xcell4 BL BLB WL4 xcell4_q xcell4_qb VDD VSSA VSS bitcell
Xcell5 BL BLB WL5 xcell5_q xcell5_qb VDD VSSA VSS bitcell
Xcell6 BL BLB WL6 xcell6_q xcell6_qb VDD VSSA VSS bitcell
Xcell7 BL BLB WL7 xcell7_q xcell7_qb VDD VSSA VSS bitcell
Xcell8 BL BLB WL8 xcell8_q xcell8_qb VDD VSSA VSS bitcell
Xcell9 BL BLB WL9 xcell9_q xcell9_qb VDD VSSA VSS bitcell
Xcell10 BL BLB WL10 xcell10_q xcell10_qb VDD VSSA VSS bitcell
Xcell11 BL BLB WL11 xcell11_q xcell11_qb VDD VSSA VSS bitcell
Xcell12 BL BLB WL12 xcell12_q xcell12_qb VDD VSSA VSS bitcell
Xcell13 BL BLB WL13 xcell13_q xcell13_qb VDD VSSA VSS bitcell
Xcell14 BL BLB WL14 xcell14_q xcell14_qb VDD VSSA VSS bitcell
Xcell15 BL BLB WL15 xcell15_q xcell15_qb VDD VSSA VSS bitcell

* cell ground, source-biased in standby
Xfooter VSSA STBY_N VSS array_footer

* periphery
* Precharge, keeper and the sense latch's pull-ups stay on VDD. The write driver and the sense
* amplifier's output logic run from the switched VDDP.
Xprecharge BL BLB PRE_N VDD VSS precharge
Xdriver BL BLB D NSEL REL VDDP VSS write_driver
Xsense BL BLB SAE Q VDD VDDP VSS sense_amp

* boost capacitors, top plate on the bit line
* 1.5 um square, about 3.6 fF against the extracted bit line of about 21 fF (the schematic's
* estimate was 14 fF). That leaves about 70 mV to each end of the undershoot row: about
* -150 mV on the shallowest nominal case (ff 1.0 V, MIM bcs) and -220 mV on the deepest
* (ss 1.32 V, MIM wcs). The write driver's turn-off kick, about 10 mV at 1.0 V and 15 mV at
* 1.32 V on the extraction, is part of the undershoot.
XCb BL BIT_EN cap_cmim w={boost_side} l={boost_side}
XCbb BLB BIT_EN cap_cmim w={boost_side} l={boost_side}

* bit-line wire, 40 um of Metal2 each
Cwire_bl BL VSS 5.6f
Cwire_blb BLB VSS 5.6f

* one column's share of the row wires, as the drawn column extracts
Cwire_wl0 WL0 VSS {track_wl}
Cwire_wl1 WL1 VSS {track_wl}
Cwire_wl2 WL2 VSS {track_wl}
Cwire_wl3 WL3 VSS {track_wl}
Cwire_wl4 WL4 VSS {track_wl}
Cwire_wl5 WL5 VSS {track_wl}
Cwire_wl6 WL6 VSS {track_wl}
Cwire_wl7 WL7 VSS {track_wl}
Cwire_wl8 WL8 VSS {track_wl}
Cwire_wl9 WL9 VSS {track_wl}
Cwire_wl10 WL10 VSS {track_wl}
Cwire_wl11 WL11 VSS {track_wl}
Cwire_wl12 WL12 VSS {track_wl}
Cwire_wl13 WL13 VSS {track_wl}
Cwire_wl14 WL14 VSS {track_wl}
Cwire_wl15 WL15 VSS {track_wl}
Cwire_rel REL VSS {track_rel}
Cwire_bit_en BIT_EN VSS {track_bit_en}

.ends column
