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
