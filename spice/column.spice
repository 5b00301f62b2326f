* rionblsram column

* boost capacitor side, shared with the write bench's copies of it
.param boost_side=1.22u

.subckt column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N NSEL D REL BIT_EN SAE Q STBY_N VDD VDDP VSS

* bit cells, row 0 next to the periphery and row 15 at the far end
* Storage nodes are named after their cell, so that a testbench probes them as v(xcol.xcell15.q).
Xcell0 BL BLB WL0 xcell0.q xcell0.qb VDD VSSA VSS bitcell
Xcell1 BL BLB WL1 xcell1.q xcell1.qb VDD VSSA VSS bitcell
Xcell2 BL BLB WL2 xcell2.q xcell2.qb VDD VSSA VSS bitcell
Xcell3 BL BLB WL3 xcell3.q xcell3.qb VDD VSSA VSS bitcell
Xcell4 BL BLB WL4 xcell4.q xcell4.qb VDD VSSA VSS bitcell
Xcell5 BL BLB WL5 xcell5.q xcell5.qb VDD VSSA VSS bitcell
Xcell6 BL BLB WL6 xcell6.q xcell6.qb VDD VSSA VSS bitcell
Xcell7 BL BLB WL7 xcell7.q xcell7.qb VDD VSSA VSS bitcell
Xcell8 BL BLB WL8 xcell8.q xcell8.qb VDD VSSA VSS bitcell
Xcell9 BL BLB WL9 xcell9.q xcell9.qb VDD VSSA VSS bitcell
Xcell10 BL BLB WL10 xcell10.q xcell10.qb VDD VSSA VSS bitcell
Xcell11 BL BLB WL11 xcell11.q xcell11.qb VDD VSSA VSS bitcell
Xcell12 BL BLB WL12 xcell12.q xcell12.qb VDD VSSA VSS bitcell
Xcell13 BL BLB WL13 xcell13.q xcell13.qb VDD VSSA VSS bitcell
Xcell14 BL BLB WL14 xcell14.q xcell14.qb VDD VSSA VSS bitcell
Xcell15 BL BLB WL15 xcell15.q xcell15.qb VDD VSSA VSS bitcell

* cell ground, source-biased in standby
Xfooter VSSA STBY_N VSS array_footer

* periphery
* Precharge, keeper and the sense latch's pull-ups stay on VDD. The write driver and the sense
* amplifier's output logic run from the switched VDDP.
Xprecharge BL BLB PRE_N VDD VSS precharge
Xdriver BL BLB D NSEL REL VDDP VSS write_driver
Xsense BL BLB SAE Q VDD VDDP VSS sense_amp

* boost capacitors, top plate on the bit line
* 1.22 um square, about 2.4 fF against a bit line near 14 fF. The write driver's turn-off kick
* (about 30 mV at 1.0 V and 40 mV at 1.32 V) adds to the coupling, so a larger capacitor would
* bring the worst sample at ss 1.32 V with the MIM at wcs within 20 mV of the -300 mV floor.
XCb BL BIT_EN cap_cmim w={boost_side} l={boost_side}
XCbb BLB BIT_EN cap_cmim w={boost_side} l={boost_side}

* bit-line wire, 40 um of Metal2 each
Cwire_bl BL VSS 5.6f
Cwire_blb BLB VSS 5.6f

.ends column
