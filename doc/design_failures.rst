Design failures
===============

Each entry is a failure met while the macro was built, with its cause and the fix that the design now carries.

Boost capacitor too large for the 1.32 V end of the undershoot row
------------------------------------------------------------------

With the planned 1.45 um square cap_cmim the write bench gave -243 mV at tt 1.0 V and -274 mV at ff 1.32 V with the MIM at bcs (schematic, ``signoff sim signoff/rionblsram.toml write``, no mismatch). Scaled to ss 1.32 V with the MIM at wcs it would pass the -300 mV limit. The cause is the write driver's own release: when its pass gates turn off, their gate charge kicks the held bit line 50 to 70 mV below ground before BIT_EN falls, a term that the plan's coupling-ratio budget did not carry. The capacitor was cut to 1.15 um square, just above the kit's 1.14 um MIM minimum, which gave -283 mV at ss 1.32 V and -211 mV at ss 1.0 V. The effective coupling over the BIT_EN edge is now about 0.11, below the plan's window of 0.167 to 0.207, and the release kick supplies the rest of the undershoot.

Fixed: the driver was resized (2 um drive, 0.5 um pass gates) and the capacitor sized on the extraction, 1.5 um square.

Probe names in the write bench
-------------------------------

The first write bench set the masked columns' cells with ``.ic v(xn1.xcell.q)``, which ngspice ignored with a warning, since a bit cell's storage node takes the name of the net that it is connected to. The bench now names ``v(xn1.q)``.

Hand-written levels without their children
------------------------------------------

The macro deck included ``rionblsram.spice`` alone, and ngspice stopped on the unknown subcircuit ``row_decoder``. The top level now includes the column and row decoder files that it instantiates.

Undershoot past -300 mV on the worst sample at ss 1.32 V
---------------------------------------------------------

With the 1.15 um capacitor and the larger REL driver, the worst of 40 samples at ss 1.32 V -40 C with the MIM at wcs reached -302.1 mV, against -299.6 mV or better in the other 39 (schematic, ``signoff run signoff/rionblsram.toml``). The cause is the same release kick as above, which grows with the supply and with a faster pass-gate edge. The capacitor is at the kit's minimum size, so the fix has to shrink the kick itself, for example with a narrower pass gate or a pass-gate edge that ends while the driver still conducts. The row stays open until then.

Fixed: with the smaller write driver and the 1.5 um capacitor on the extraction the worst sample at ss 1.32 V is near -222 mV (run I).

Release lead negative in some samples
-------------------------------------

The release lead (pass-gate gates at 0.3 V to BIT_EN at 90 %) was negative in 6 of 40 samples at ss 1.0 V -40 C on the boost generator's own bench, and -0.45 ps on the worst write-bench sample there. The gap between REL and BIT_EN is the difference of two path delays of about 200 ps each, so its sigma is about 6 ps. The stages that set the gap (the first BIT_EN stage, the first REL stage and the set-reset gate) are to be upsized for matching and the gap retuned.

Fixed with the drawn row loads: see "Release late with the drawn row loads" below.

BIT_EN after WLEN at 0.9 V
--------------------------

At ss 0.9 V -40 C the boost edge comes 0.125 ns after WLEN falls, although the wordline itself stays high 0.76 ns longer (boost generator bench, no mismatch). About 0.35 ns of fixed logic after the delay chain roughly doubles at 0.9 V, and a flatter, longer-channel chain gained only 20 ps. A delay element that varies less with the corner is needed for the 0.9 V stretch row.

Fixed: at ss 0.9 V the boost edge now comes 1.32 ns after the wordline, 0.35 ns before WLEN falls (write bench, nominal).

Metastable output latches in the leakage bench
----------------------------------------------

The first leakage bench set only the bit cells' states. In 34 of 40 samples at ff 85 C 1.32 V the operating point left one to fifteen sense-amplifier output latches at mid-rail, each drawing about 80 uA of crowbar current, and the bench printed up to 5,088 nA per bit (schematic, ``signoff run signoff/rionblsram.toml``). With every output latch's nodes set as well, the same sample gives 10.9 nA per bit. The energy bench sets them too, which narrowed its 40 samples from 2.67 to 2.84 pJ down to 2.66 to 2.69 pJ.

Leakage bench with the precharge on
-----------------------------------

The first standby leakage bench held PRE_N low, so the precharge devices stayed on and fed the bit lines from VDD (1.76 nA per bit at ff 85 C 1.32 V, schematic, ``signoff sim signoff/rionblsram.toml leakage --corner ff --samples 0``). The bench now holds the standby pin state, STBY and PRE_N high, so that the bit lines float.

Storage nodes settled at the metastable point
---------------------------------------------

With nodesets alone on the storage nodes, the leakage bench's operating point settled all 256 cells at q = qb = 0.97 V. With ``.ic`` on the storage nodes only, a mismatch sample then spent minutes in gmin stepping. The bench now sets each cell's high node with ``.ic``, holds VSSA and VDDP at the operating point as well, and runs a 2 us transient from there.

Floating bit lines still reach the collapsed periphery
------------------------------------------------------

With the sense latch's pull-ups on VDDP, 0.54 nA per bit ran from the floating bit lines through the open isolation devices and the latch PMOS into the collapsed VDDP, although the bit lines float in standby. The latch pull-ups now take their sources from VDD, which leaves about 0.35 nA per bit through the sense tail and the write driver's pass gates.

Array share over its budget with the narrow pull-up
---------------------------------------------------

The 0.15 um wide, 0.18 um long pull-up leaks about 3.1 nA a micron at ff 85 C 1.32 V, not the 1.3 nA of a wide device, so the cells stay near 0.61 nA per bit even with VSSA at 0.35 V. Two minimum diodes in series now hold VSSA near 0.33 V (0.17 V with one), which brings the array share from 0.82 to 0.63 nA per bit. The array's budget of 0.5 nA per bit is not met without a change to the cell, although the whole macro meets the 2 nA limit.

Open: the array's 0.5 nA per bit budget is not met; the 2 nA row is.

VDDP late on wake-up
--------------------

With a 1 um STBY inverter and a 2 um header-gate NMOS the header took about 1.9 ns to bring VDDP within 20 mV of VDD at tt, and VDDP was still low when PRE_N rose. The STBY inverter (8 um, 0.18 um long) and the header-gate NMOS (16 um) were enlarged and the header made 180 um wide, which gives 1.13 ns at ss 1.0 V -40 C.

STBY low at the operating point
-------------------------------

d_cosim drives every digital output low during the operating point, so the macro bench's STBY pin was low, not in standby, when the transient began. PRE_N and STBY now leave the driver inverted and reach the macro through kit inverters.

Write trip at the metastable point
----------------------------------

A DC sweep of the bit line with the wordline high settled one sf sample at its metastable point, even with a nodeset, and the measurement failed. The write trip now comes from a 100 ns ramp of the bit line from a cell held at 1 by ``.ic``. A first version with a 20 ps step cost about 19 s a run, and a 0.2 ns maximum step gives the same trip within 1.5 mV at about a quarter of the cost. A 10 ns ramp lagged the cell by 40 mV.

Layout of the column
--------------------

Magic's ``ntap`` and ``ptap`` layers are isolated-well taps, and PMOS devices extracted as pnpMPA until plain ``nsd`` and ``psd`` taps were used. DRC then found missing Metal1 overlaps of contacts, gate-to-contact spacing on the 0.15 um devices, supply lines at 0.2 um spacing, substrate ties under the pSD minimum area and single-via Metal2 tracks under the minimum area, each mended in the script. A first placement put each block's jumpers in one column to its right, which raised C_BL to 55 fF and the write time to 0.27 ns at tt, and supply lines 0.44 um from the bit lines added about 7 fF more. The jumpers now sit beside their devices and the supply lines at least 1.5 um from the bit lines, and shared tracks bring the periphery from 49.2 to 32.9 um tall.

Extracted bit line twice the estimate
-------------------------------------

The extracted bit line is 30.7 fF (SAE low, tt 1.0 V), against 15.9 fF on the schematic. About 7.6 fF is the array's wire and 9 fF the periphery's, and the open sense-amplifier isolation adds 9.2 fF during every write. With the boost capacitor sized on the schematic (1.22 um), the write bench on the extraction gave an undershoot of -123 mV at tt 1.0 V and a coupling ratio of 0.11 at the edge, where it reads an effective bit line of about 20 fF. The capacitor is now 1.5 um square, which brings the ratio to 0.14 to 0.16 and the nominal undershoot to -149 mV at ff 1.0 V and -221 mV at ss 1.32 V on the extraction (``signoff sim`` of the write bench, no mismatch).

Planted fault checked alone
---------------------------

A check of the bit-cell fault with ``signoff run --only faults`` reran the clean sign-off as its reference, macro runs included, and stopped at its 60-minute time-out. The fault was instead shown on the snm bench (fs 1.0 V, three samples: 67.8 mV against 80), and it runs within the whole sign-off, which reuses the clean run.

Storage nodes lost on the extraction
------------------------------------

signoff maps a probe into an extracted cell when the cell's instance sits at the top of the deck (``v(xcol.xcell15.q)`` becomes ``xcol.xcell15_q``), but not through a hand-written level above it. The leakage and macro benches, whose columns sit inside ``xmacro``, stopped with an ``.ic`` syntax error on the first run with the drawn column. The column now names its storage nodes ``xcell15_q`` and ``xcell15_qb``, which is the name in the extraction too, and every bench probes them by that name.

Leakage shares from device probes
---------------------------------

The leakage bench took the array's share from the footer devices' drain current, and the extraction renumbers devices. The periphery's share now comes from the header and the power switch's own drivers on VDD, which stay schematic, and the columns' share is the rest of the supply current.

Release lead on the extraction
------------------------------

On the extraction, with the 1.5 um boost capacitors, BIT_EN fell in 49 ps at ss 1.0 V and left 90 % 6.5 ps before the pass gates were below 0.3 V. A 26 um BIT_EN pull-down brought the fall to 47 ps and the lead to -4.7 ps. The REL driver's pull-up, which charges the extracted REL wire of 16 columns, then went from 18 to 24 um, which gives +3.8 ps at ss 1.0 V and a release gap of 28 to 41 ps over the corners (nominal samples).

Read output late at ss on the extraction
----------------------------------------

On the extraction, the read of a 0 at ss 1.0 V -40 C moved Q only after SAE had fallen, so the read bench gave no access time. The latch resolved within 0.15 ns of SAE, but the output path (the 0.2 um pull-up of the low inverter into about 4 fF of extracted SENSE_LOW, the NAND stack into 9 fF of RESET_N, then Q_N and Q) took 0.8 ns. Widening the low inverter's pull-up made the path fast enough, but the low inverter then conducted from VDDP to VSS through every write, while the written bit line held its sense node at the isolation device's threshold: the write energy rose from 2.32 to 2.58 pJ (tt 1.2 V, schematic copy). The low inverters' pull-ups now take their source from SAE, so they are off whenever SAE is low, and at 0.6 um wide they give Q 99 ps before SAE falls at ss 1.0 V (nominal, extracted). The output NAND stacks are 1.2 um, the Q_N gate's pull-ups 1.2 um and the Q gate's stack 1.8 um. The write energy fell to 2.09 pJ, below the 2.32 pJ of the first sizes, which points to the same current in the 0.2 um low inverters before.

Standby operating point in gmin stepping
----------------------------------------

On the drawn column the leakage bench's operating point spent up to 325 s in ngspice's dynamic gmin stepping on some mismatch samples at ff 85 C. The bench now skips gmin stepping for source stepping (``gminsteps=0``), which gave the same current to 0.01 % (sample 4: 1.48442 against 1.48436 nA per bit) in 33 s.

Macro bench on the extraction
-----------------------------

One run of the macro bench at tt with the 16 extracted columns took 42 cpu-minutes (no errors, wake-up 0.87 ns), against about 20 on the schematic column. The macro bench therefore runs on the schematic copy of the column, as the energy bench does.

Sequencer reset in the wordline and half-period paths
-----------------------------------------------------

The logic bench around the model found that a reset during the wordline let the falling-edge registers drop PRE_N and change A, D, NSEL, WE and ASSIST half a period before WLEN fell, and the stock flow found -0.53 ns of setup slack at the slow corner on the half-period paths from the phase register through the decode into the falling-edge registers. The rising edge now computes every falling-edge value from the next phase, and the falling-edge registers only copy them, with no reset of their own. A reset is then seen by the falling-edge registers after the wordline has closed, and the flow gives 0.049 ns of setup slack and 0.093 ns of hold slack. The reset test watches the outputs from the first falling edge after a rising edge has taken reset, because the falling-edge outputs are unknown before that at power-up.

Standby operating point by source stepping
------------------------------------------

The note "Standby operating point in gmin stepping" held for the sample it was tried on. On the nominal ff run and on ff sample 1, source stepping fails after about 1,400 iterations, and ngspice then settles the operating point by its transient op, which took 80 s of an 88 s run. Two cheaper settings were tried, each on the 40 samples at ff:

- Ten source steps (``srcsteps=10``) brought a run to about 24 s in the whole sign-off run G, but on sample 36 the transient op then failed at once on a singular matrix (an internal node of the boost generator's rppd resistor), and the row had no value.
- Gmin stepping first failed on samples 14, 15 and 26, which then went through source stepping and the transient op as well, and the 40 runs took 2,608 cpu-s against about 1,000.

The bench keeps source stepping's full run before the transient op (``gminsteps=0``, the default steps), which gave a value on all 40 samples at ff in run F and again after these trials, with source stepping finding the point on 39 of them and the transient op on sample 1 (3.6 minutes for the 40 on eight cores). The transient op does not hold the stored states as the DC solution does: with a shunt of 1 fS on every node it flipped 9 cells of sample 36, and at the ff_hot_wcs crossing it flipped 5 cells of sample 32. The bench prints ``flipped_cells`` for that reason.

Multiplied neighbours without their boost capacitors
----------------------------------------------------

To save time the write bench's 15 neighbour columns were tried as five instances with a multiplier of 3. ngspice multiplies the transistors and plain capacitors inside an instance, but not the kit's cap_cmim, whose capacitor is a model device inside its own subcircuit: a lone cap_cmim of 1.5 um square with 15 fF beside it drew 48.6 uA under a 1 V/ns ramp with m=3 against 18.6 uA with m=1, against the 55.8 uA that three copies draw. The neighbours then hung 10 boost capacitors on BIT_EN instead of 30, and each neighbour's bit line had a third of its coupling. The figures at tt 1.0 V hardly moved (BIT_EN fall 39.28 against 39.14 ps, undershoot -156.25 against -155.91 mV), which is why the single comparison run did not show it. The bench has the 15 neighbours again. Run H and the crossing run C were made with the multiplied neighbours; their write figures are superseded by run I and by the crossing run C2. The read bench's multiplied cell holds transistors alone, which a 15-fold wordline current confirmed.

Release late with the drawn row loads
-------------------------------------

With the wire of the drawn pitch on every row line (16 extracted column tracks: REL 66 fF, BIT_EN 31 fF, the wordline 20 fF), the release lead at ss 1.0 V fell from +3.5 to -22.4 ps and to -51.8 ps at ss 0.9 V, and the low bit line was 54 mV below ground when the pass gates let go (write bench, nominal). The rppd gap resistor before BIT_EN's first stage was replaced by a 0.32 um long first stage, whose delay tracks the release path with supply, and the delay chain was shortened (0.38 um stages) to keep the edge near 0.8 ns at tt. The lead is now 17.8 to 34.9 ps at ss 1.0 V and 2.4 to 28.2 ps at ss 0.9 V over 40 samples. The release gap grew to 57 to 83 ps, over the plan's 20 to 40 ps budget, which no row holds. Fixed for the lead; the gap budget is open.

Wordline open at precharge
--------------------------

At ss 0.9 V the far wordline fell under 10 % 0.35 ns after PRE_N fell, because the fall path was sized "not critical": a 1.5 um NMOS against an 8 um PMOS in the predecoder's driver, 1.5 um PMOS in its NAND, and 1.2 um in the row driver's NMOS. The fall devices now match the rise (predecoder NAND pull-ups 2.5 um, driver 10 um p and 3 um n, row driver NMOS 3 um, and the replica row alike), which closes the wordline 0.30 ns before PRE_N at ss 1.0 V and 0.044 ns before at ss 0.9 V (nominal). Fixed.

Standby operating point of the macro with VDDP free
---------------------------------------------------

With the storage nodes held and VDDP left to the operating point, the macro bench's operating point failed at ss -40 C in gmin stepping, source stepping and ngspice's transient operating point, on the periphery's floating nodes. Left free at tt, VDDP settles at 25.6 mV. The bench now holds VDDP at 0 V through the operating point and leaves VSSA, the low storage nodes and the floating bit lines to it. Worked round.

Macro transient at ff with trtol 7
----------------------------------

ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices are present, as the macro bench's bridges are. Giving it back 7 (``set xtrtol=7``) cut a tt run to 63 % of its time with every Q and SAE edge within 17 ps, but the ff run stopped with "timestep too small" at 121 ns in a kit pin buffer. Open: the bench runs at trtol 1.

Wake-up from the settled standby at ss
--------------------------------------

From the settled standby at ss 1.0 V -40 C, wake-up takes 1.340 ns against the plan's 1.2 ns budget (nominal, macro bench), inside the one period that the sequencer leaves. The bit lines float near 0.835 V in standby there, and BLB0 is the last node to settle as the precharge restores 165 mV. Open: a stronger or earlier precharge in the column would meet the budget.

Sequencer at 1.0 V
------------------

The second timing pass at 1.0 V (slow Liberty cells slowed by the 1.32 ratio of a kit stdcell chain at ss 1.0 V -40 C) first gave about -0.12 ns. Asynchronous reset made the release of reset to the falling-edge registers fail recovery by 0.25 ns, which a multicycle exception mends, since those registers still see their reset values at D on the first falling edge after release. Port buffers off with a larger repair margin made an internal path worse (-0.43 ns); a registered ready and request fields taken while ready brought it to -0.13 ns, and repair against 1.35 times the slow cells to -0.085 ns. Open: the row stands in the open items.

Boost probe past its ramp
-------------------------

The write bench's boost-capacitor probe ramps for 20 ns, and the write-Vmin search's stretched window ran past it, so the probe read 0 fF and C_BL came out as -0 fF. The ramp is now 100 ns at the same slope, and the measurement refuses a probe that reads no capacitance. Fixed.

BIT_EN back high only in the next write at 0.9 V
------------------------------------------------

Smaller BIT_EN predrivers, tried to cut the assist's energy, made the unassisted write at ss 0.9 V -40 C fail on 25 of 40 samples instead of 9. BIT_EN's return through the set-reset gate and the chain (a 1 um reset pull-up, a 2 um NMOS in the last predriver) was already slow there: on the earlier sizes BIT_EN was still at 0.6 V when the next operation's PRE_N rose, so it kept rising into the next write and coupled the bit line up against the write driver. The reset devices are now stronger (set-reset pull-up 2 um, last predriver NMOS 3 um, REL driver NMOS 4 um), BIT_EN is at 0.83 V when PRE_N rises, and the unassisted write fails on 4 of 40 samples at ss 0.9 V (write bench, extracted column). Fixed; the remaining failures are the cell's, which the assist covers.

Column bench's wordline ahead of the write driver
-------------------------------------------------

The column's own bench gave 0.276 ns at ss against 0.15 to 0.20 ns on the write bench, because its wordline came from a kit buffer at the WLEN time, while in the macro the decoder and row driver add about 0.4 ns at ss. The write driver needs over 1 ns from NSEL at ss to pull the bit line down, so the bit line was still at 0.43 V when the column bench's wordline rose. The bench now raises its wordline, REL and BIT_EN 0.4 ns later, which gives 0.121 ns with the bit line at 14 mV (nominal). Its wordline buffer carries no row load and its VDDP no header, so it stays below the write bench. Fixed.

Write-Vmin grid at ss 0.7 V
---------------------------

The first run of ``make assist`` stopped on every sample at ss 0.7 V -40 C, because the wordline there rose about 3 ns after WLEN, so the write testbench's third operation fell past the end of the run with the 3.2 ns window, and the measurement refused a waveform with two wordline pulses. At 0.9 V with the sequencer's own 1.6 ns window, 4 of 40 samples at ss failed to write with ASSIST low, which is the window's failure and not the cell's. The target now gives 0.9 V a 2.4 ns window and 0.7 V a 4.8 ns window, and every sample at sf and ss was measured at both (run V1 of the datasheet, extracted column). Fixed.

Digital clock source in the macro testbench
-------------------------------------------

Feeding the sequencer's clock and reset as d_source events, instead of an analog clock through a bridge, halved the macro testbench's time over its first 40 ns at tt. Over the whole pattern, Icarus reported time reversals ("XSPICE time is behind vtime") at clock edges at tt and ss, where ngspice rejected a time step after the event had been passed to the co-simulation, which cannot step back. A bridge delay of 50 ps instead of 1 ps, which removed the breakpoint next to every clock edge and cut a sixth of the steps, gave the same time reversals at ss, since the bridge's event then also lands where a later step can be rejected. The analog clock and the 1 ps bridge stay. Fixed by reverting both: the whole CI run L of the README ran the macro testbench at all five corners with no time reversal and no wrong bit.
