Design failures
===============

Each entry is a failure met while the macro was built, with its cause and the fix that the design now carries.

Boost capacitor too large for the 1.32 V end of the undershoot row
------------------------------------------------------------------

With the planned 1.45 um square cap_cmim the write bench gave -243 mV at tt 1.0 V and -274 mV at ff 1.32 V with the MIM at bcs (schematic, ``signoff sim signoff/rionblsram.toml write``, no mismatch). Scaled to ss 1.32 V with the MIM at wcs it would pass the -300 mV limit. The cause is the write driver's own release: when its pass gates turn off, their gate charge kicks the held bit line 50 to 70 mV below ground before BIT_EN falls, a term that the plan's coupling-ratio budget did not carry. The capacitor was cut to 1.15 um square, just above the kit's 1.14 um MIM minimum, which gave -283 mV at ss 1.32 V and -211 mV at ss 1.0 V. The effective coupling over the BIT_EN edge is now about 0.11, below the plan's window of 0.167 to 0.207, and the release kick supplies the rest of the undershoot.

Probe names in the write bench
-------------------------------

The first write bench set the masked columns' cells with ``.ic v(xn1.xcell.q)``, which ngspice ignored with a warning, since a bit cell's storage node takes the name of the net that it is connected to. The bench now names ``v(xn1.q)``.

Hand-written levels without their children
------------------------------------------

The macro deck included ``rionblsram.spice`` alone, and ngspice stopped on the unknown subcircuit ``row_decoder``. The top level now includes the column and row decoder files that it instantiates.

Undershoot past -300 mV on the worst sample at ss 1.32 V
---------------------------------------------------------

With the 1.15 um capacitor and the larger REL driver, the worst of 40 samples at ss 1.32 V -40 C with the MIM at wcs reached -302.1 mV, against -299.6 mV or better in the other 39 (schematic, ``signoff run signoff/rionblsram.toml``). The cause is the same release kick as above, which grows with the supply and with a faster pass-gate edge. The capacitor is at the kit's minimum size, so the fix has to shrink the kick itself, for example with a narrower pass gate or a pass-gate edge that ends while the driver still conducts. The row stays open until then.

Release lead negative in some samples
-------------------------------------

The release lead (pass-gate gates at 0.3 V to BIT_EN at 90 %) was negative in 6 of 40 samples at ss 1.0 V -40 C on the boost generator's own bench, and -0.45 ps on the worst write-bench sample there. The gap between REL and BIT_EN is the difference of two path delays of about 200 ps each, so its sigma is about 6 ps. The stages that set the gap (the first BIT_EN stage, the first REL stage and the set-reset gate) are to be upsized for matching and the gap retuned.

BIT_EN after WLEN at 0.9 V
--------------------------

At ss 0.9 V -40 C the boost edge comes 0.125 ns after WLEN falls, although the wordline itself stays high 0.76 ns longer (boost generator bench, no mismatch). About 0.35 ns of fixed logic after the delay chain roughly doubles at 0.9 V, and a flatter, longer-channel chain gained only 20 ps. A delay element that varies less with the corner is needed for the 0.9 V stretch row.

Metastable output latches in the leakage bench
----------------------------------------------

The first leakage bench set only the bit cells' states. In 34 of 40 samples at ff 85 C 1.32 V the operating point left one to fifteen sense-amplifier output latches at mid-rail, each drawing about 80 uA of crowbar current, and the bench printed up to 5,088 nA per bit (schematic, ``signoff run signoff/rionblsram.toml``). With every output latch's nodes set as well, the same sample gives 10.9 nA per bit. The energy bench sets them too, which narrowed its 40 samples from 2.67 to 2.84 pJ down to 2.66 to 2.69 pJ.
