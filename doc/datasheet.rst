rionblsram datasheet
====================

rionblsram is a 16 word by 16 bit single-port 6T SRAM hard macro on IHP SG13G2. It is built from sg13_lv devices alone and runs from one supply of 1.0 to 1.32 V over -40 to 85 C. A word is one row, so every write reaches the 16 bits of one row, and each bit can be masked. Writes use a transient negative bit-line assist. Half-way through the write wordline the write driver lets go of the bit lines, and a falling BIT_EN edge couples the low bit line below ground through one MIM capacitor per bit line. You therefore get the write margin of a negative bit line without a negative supply.

.. figure:: column_layout.png
   :width: 150px

   One column as drawn in Magic, with 16 bit cells, precharge and keeper, write driver, the two boost capacitors and the sense amplifier. Drawn by ``layout/render.py`` from the column's GDS.

Features
--------

- 256 bits as 16 words of 16 bits, with a per-bit write mask (NSEL).
- One supply, 1.0 to 1.32 V, and no charge pump.
- Transient negative bit-line write assist, which you can turn off per operation (ASSIST).
- Latch-type sense amplifier with bit-line isolation and a set-reset output latch that holds Q between reads.
- Standby with a source-biased array and a header that cuts the periphery from VDD.
- A synthesisable sequencer (``rtl/sequencer.sv``) that runs the macro from a 625 MHz clock.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Pin
     - Direction
     - Function
   * - A[3:0]
     - in
     - Row address. It must be valid before WLEN rises.
   * - D[15:0]
     - in
     - Write data.
   * - NSEL[15:0]
     - in
     - Per-bit write enable. A bit is written while its NSEL bit is high.
   * - WE
     - in
     - Write cycle. It arms the boost generator.
   * - ASSIST
     - in
     - High turns the negative bit-line assist on. Low gives a conventional write.
   * - WLEN
     - in
     - Wordline window.
   * - PRE_N
     - in
     - Precharge and equalize, active low. It also returns BIT_EN high and REL low.
   * - SAE
     - in
     - Sense enable. It drives all 16 sense amplifiers and needs sg13g2_buf_16 or a stronger driver. With sg13g2_buf_8 the read fails at ss 1.0 V -40 C on the drawn columns (see Operating conditions).
   * - STBY
     - in
     - Standby, high between operations. The array's ground is source-biased and the periphery is cut from VDD.
   * - Q[15:0]
     - out
     - Read data, held until the next SAE or standby.
   * - VDD, VSS
     - supply
     - One supply, 1.0 to 1.32 V.

Operation
---------

An operation takes three periods of the 625 MHz clock, 4.8 ns, and operations can follow each other every 4.8 ns. The wordline window is one period (1.6 ns). The times below count from the clock edge that raises WLEN, and the sequencer in ``rtl/sequencer.sv`` produces this sequence.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Time
     - Write (WE high)
     - Read (WE low)
   * - -0.8 ns
     - PRE_N high. A, D, NSEL, WE and ASSIST set.
     - PRE_N high, A set.
   * - 0
     - WLEN high. The wordline rises 0.1 to 0.2 ns later.
     - Same.
   * - wordline + 0.8 ns
     - REL turns the write driver's pass gates off, and BIT_EN falls about 30 ps later.
     -
   * - 1.6 ns
     - WLEN and NSEL low.
     - WLEN low, SAE high.
   * - 2.4 ns
     - PRE_N low, WE low. BIT_EN returns high and REL low.
     - SAE low, PRE_N low. The output latch holds Q.
   * - 4.0 ns
     - PRE_N high for the next operation.
     - Same.

With ASSIST low the boost generator's delay chain is not started, the write driver holds the bit line until NSEL falls, and BIT_EN stays high. You can read Q at any time between SAE falling and the next SAE rising. A write does not disturb Q, because the output latch's set and reset inputs are gated by SAE.

Standby
~~~~~~~

You enter standby after an operation's precharge and leave it one period before the next operation.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Time
     - Standby
   * - entry
     - STBY and PRE_N rise together, after the precharge of the last operation. The bit lines float, the cells' ground rises to its settled level (0.16 to 0.59 V, see below) and the periphery supply VDDP is cut.
   * - exit
     - STBY and PRE_N fall together at least one period (1.6 ns) before PRE_N rises for the next operation. VDDP, the cells' ground and the bit lines are restored within that period.

Q is not held through standby, because the output latch is on VDDP. The stored data are kept. The sequencer raises STBY when its standby request is high and no operation is pending.

The cells' ground settles where the footer's two diodes carry the column's leakage. The snm testbench's operating point of a cell in standby gives these levels over 40 samples, and the hold margin (butterfly of the cell between VDD and that level) stays well above the 50 mV that the design holds it to.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled ground, 1.0 V (mV)
     - Settled ground, 1.32 V (mV)
     - Worst hold margin, 1.0 V (mV)
     - Worst hold margin, 1.32 V (mV)
   * - tt 27 C
     - 208 to 334
     - 255 to 378
     - 278.0
     - 400.7
   * - ss -40 C
     - 386 to 506
     - 471 to 590
     - 191.4
     - 305.6
   * - ff 85 C
     - 241 to 386
     - 255 to 401
     - 238.0
     - 355.5
   * - sf -40 C
     - 404 to 555
     - 450 to 589
     - 128.0
     - 272.0
   * - fs 85 C
     - 164 to 259
     - 188 to 290
     - 290.2
     - 391.6

These figures come from the schematic bit cell (run R1, ``signoff sim signoff/rionblsram.toml snm --samples 40`` at each corner and supply). The macro testbench starts once from each corner's settled standby, with the inverse checkerboard in every row, VDDP at 0 V and the cells' ground left to the operating point, and reads every row back before it writes. On the nominal sample (run R2, schematic copy of the column) no bit was lost at tt, ss, sf and fs, and VDDP, the cells' ground of all 16 columns and the end columns' bit lines were back within 20 mV 0.83 ns (tt), 1.34 ns (ss 1.0 V -40 C), 1.00 ns (sf) and 0.78 ns (fs) after STBY fell. The 1.34 ns at ss is inside the period that the sequencer leaves, but over the design's 1.2 ns budget, since the floating bit lines settle near 0.84 V there and the precharge restores the rest. Run R2 was made with a looser time-step control than the sign-off run uses; the sign-off run's figures replace it once it is made.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply VDD (V)
     - 1.0
     - 1.2
     - 1.32
   * - Temperature (C)
     - -40
     - 27
     - 85
   * - Clock (MHz)
     -
     - 625
     -
   * - SAE driver
     - sg13g2_buf_16
     -
     -

SAE drives the isolation gates, the latch tail and the set-reset gates of all 16 sense amplifiers, and it is the pull-up source of their two low inverters; on the drawn columns its wire adds to that load. The read failure with sg13g2_buf_8 at ss 1.0 V -40 C comes from a run of the whole macro with its 16 columns as the drawn column's Magic extraction (capacitance only), nominal devices and every pin from a kit buffer. The macro testbench drives SAE from sg13g2_buf_8, on the schematic copy of the column, which has no SAE wire, and reads right there; no testbench drives the SAE of 16 drawn columns from sg13g2_buf_16.

The macro is verified at five corners, each at its own temperature and passives: tt 27 C, ss -40 C with passives wcs, ff 85 C with passives bcs, sf -40 C and fs 85 C. The supply of each figure is given in its row.

Results
-------

Every figure below is the worst of 40 mismatch samples over the five corners in run I, the whole sign-off described in the project overview (section Results), unless the row names another run. "Extracted column" means that the written column is its Magic extraction (capacitance only) and the rest of the testbench is schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 12 14 16 18

   * - Figure
     - Limit
     - Value
     - Where
     - Source
   * - Far bit-line undershoot, 1.0 and 1.32 V, every corner (mV)
     - -300 to -80
     - -222.0 to -145.5
     - ss 1.32 V, ff 1.0 V
     - extracted column
   * - Write time, 1.0 V, every corner (ns)
     - 1.3
     - 0.184
     - ss
     - extracted column
   * - Write time with the assist off, 1.0 V (ns)
     - printed only
     - 0.189
     - ss
     - extracted column
   * - Read access, 1.0 V, every corner (ns)
     - 3.5
     - 2.085
     - ss
     - extracted column
   * - Read SNM, 1.0 V, every corner (mV)
     - 80
     - 134.4
     - ff
     - schematic bit cell
   * - Unselected-cell dip, ff 85 C 1.32 V (mV)
     - 250
     - 9.7
     - ff
     - extracted column
   * - Unselected cells flipped, ff 85 C 1.32 V
     - 0
     - 0
     - ff
     - extracted column
   * - Write failures, ss 0.9 V -40 C (stretch)
     - 0
     - 0
     - ss
     - extracted column
   * - Write energy per word, tt 1.2 V (pJ)
     - 2.5
     - 2.099
     - tt
     - schematic
   * - Standby leakage, ff 85 C 1.32 V (nA per bit)
     - 2
     - 1.561
     - ff
     - extracted columns
   * - Checkerboard, inverse and masked write, wrong bits
     - 0
     - 0
     - every corner
     - schematic
   * - Sense-amplifier offset, untrimmed, sigma (mV)
     - printed only
     - 16.6
     - tt
     - schematic
   * - Model against transistors, write time error (%)
     - 15
     - 3.8
     - ss
     - model and extracted column
   * - Largest voltage across a device, 1.32 V, nominal (V)
     - printed only
     - 1.538
     - ss
     - extracted column, run S1

The design note below and the plots use single runs without mismatch, listed here.

The runs are these.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - Command and state
   * - S1
     - ``signoff sim signoff/rionblsram.toml write --corner tt,ss,ff,sf,fs --samples 0 --at vdd=1.0,1.32 -j 2``, with the 1.5 um boost capacitors and the drawn column.
   * - S2
     - ``signoff sim signoff/rionblsram.toml snm --corner tt,ss,ff,sf,fs --samples 0 --at vdd=1.0``. The snm testbench holds the schematic bit cell.
   * - S4
     - ``signoff sim signoff/rionblsram.toml energy --corner tt --samples 0``. The energy testbench takes the schematic copy of the column, because write energy is specified on the schematic.
   * - S5
     - ``signoff sim signoff/rionblsram.toml leakage --corner ff --samples 0``, with the drawn column in every column of the macro.
   * - S6
     - ``signoff sim signoff/rionblsram.toml write read --corner tt,ss,ff --samples 0 --at vdd=1.0,1.16,1.32 -j 3``, on the present circuits and testbenches, for the plots.
   * - I
     - The whole sign-off of the project overview, section Results, with the drawn column's extraction in the column testbenches.
   * - E1
     - ``signoff sim signoff/rionblsram.toml energy --corner tt --samples 0``, which writes a word with the assist and the same kind of word with ASSIST low in one run; the split by part came from copies of that deck with a separate supply for each part, made by hand and not kept.
   * - R1
     - ``signoff sim signoff/rionblsram.toml snm --corner tt,ss,ff,sf,fs --samples 40 --at vdd=1.0,1.32``, hold margin at the operating point's settled ground, on the circuits of the drawn row loads.
   * - R2
     - ``signoff sim signoff/rionblsram.toml macro --corner tt,ss,sf,fs --samples 0`` with ``set xtrtol=7`` in the deck, on the macro testbench's standby start; the same setting stopped the ff run at 121 ns, so the committed testbench runs without it.
   * - V1
     - ``make assist JOBS=4``, on the present circuits, with the write testbench as it was before it moved to trapezoidal integration. The first pass ran 0.9 V with the 1.6 ns window and 0.7 V with 3.2 ns, where the wordline at ss rose too late for the testbench's three operations; those two supplies were run again with 2.4 and 4.8 ns, which the target now uses, and ``measure/assist.py`` read the runs of both passes at the final windows.

Runs S1 to S6 and I were made before the row wires carried the drawn pitch's load and before the release was retimed and the wordline's fall path strengthened; their write figures are superseded wherever a newer run is named. Runs S1 to S5 were also made before the last change to the sense amplifier's output stage, whose low inverters now take their pull-up source from SAE. That change moved the read access at ss 1.0 V from 2.015 to 2.057 ns (nominal) and the write energy from 2.584 pJ in run S4 to about 2.10 pJ in run I. It does not touch the write path, so the figures of S1 and S2 stand.

Plots
-----

.. figure:: write_waveform.png
   :width: 800px

   The far cell (row 15) written to 0 with the assist, then back to 1 with the assist off, at tt 1.0 V 27 C. Extracted column, run S6, drawn by ``doc/plots.py``. The cell flips within 0.1 ns, long before BIT_EN falls, so a nominal cell is written without the assist's help.

.. figure:: undershoot_supply.png
   :width: 640px

   Far bit-line undershoot against supply at tt, ss and ff, with the specification's limits dotted. Extracted column, run S6, drawn by ``doc/plots.py``.

.. figure:: timing_supply.png
   :width: 800px

   Write time and read access against supply at tt, ss and ff. Extracted column, run S6, drawn by ``doc/plots.py``.

You can draw the plots again from any output folder of the write and read testbenches:

.. code-block:: none

   python3 doc/plots.py OUTPUT_FOLDER --run tt_vdd_1.0

The script needs numpy and matplotlib. The machine's own python3 has no matplotlib, so run it with a Python that has both.

The assist's cost
-----------------

A word written with the assist costs 2.32 pJ at tt 1.2 V, and the same word with ASSIST low 1.26 pJ, so the assist takes 1.06 pJ, 46 % of the word (energy testbench, schematic copy of the column, nominal, run E1). The assist's energy was split by feeding each part from its own supply in copies of the energy testbench on the sizes just before the last change to the boost generator's reset devices, which added about 0.05 pJ:

.. list-table::
   :header-rows: 1

   * - Part
     - Energy (pJ)
     - Set by
   * - Replica row (its predecoded line, row driver, 32 dummy gates and wire)
     - 0.24
     - the replica wordline's wire alone is 0.03
   * - Delay chain and set-reset gate
     - 0.08
     -
   * - REL predrivers
     - 0.08
     -
   * - REL driver with its load
     - 0.25
     - the REL wire of 16 drawn columns is 0.10, the 16 write drivers' NOR inputs about 0.13
   * - BIT_EN predrivers
     - 0.15
     -
   * - BIT_EN driver with its load
     - 0.33
     - the 32 MIMs are 0.17, the BIT_EN wire 0.04
   * - Precharge, write drivers and the rest
     - -0.12
     - BIT_EN's rise returns the bit lines' charge to the precharge
   * - Total
     - 1.02
     -

The loads that no sizing of the boost generator changes (the MIMs, the REL and BIT_EN wires, the NOR inputs and the replica wordline's wire) take about 0.46 pJ, so the design's budget of 0.5 pJ for the assist, and 1.7 pJ for the assisted word, is out of reach on this column. The specification's 2.5 pJ is met. Smaller REL inputs in the write driver (about 0.08 pJ) and the shorter wires of a column at the cell's pitch are what remain.

The assist's worth
------------------

The assist does not shorten a nominal write in the specified range, but it keeps every mismatch sample writing well below it. The table gives the write failures of 40 samples at the two cold corners where the cell is hardest to write, with the assist and with ASSIST low, each supply with the wordline window that it needs (run V1, schematic periphery and extracted column).

.. list-table::
   :header-rows: 1

   * - Supply (V)
     - Window (ns)
     - sf -40 C, with the assist
     - sf -40 C, ASSIST low
     - ss -40 C, with the assist
     - ss -40 C, ASSIST low
   * - 1.00
     - 1.6
     - 0
     - 0
     - 0
     - 0
   * - 0.95
     - 1.6
     - 0
     - 0
     - 0
     - 0
   * - 0.90
     - 2.4
     - 0
     - 0
     - 0
     - 0
   * - 0.85
     - 2.4
     - 0
     - 0
     - 0
     - 0
   * - 0.80
     - 2.4
     - 0
     - 0
     - 0
     - 40
   * - 0.75
     - 3.2
     - 0
     - 0
     - 0
     - 40
   * - 0.70
     - 4.8
     - 0
     - 2
     - 0
     - 40

The write Vmin with the assist is 0.70 V or lower at both corners, since 0.70 V was the lowest supply tried. With ASSIST low it is 0.75 V at sf and 0.85 V at ss. At 0.9 V with the sequencer's own 1.6 ns window, 4 of 40 samples at ss fail to write with ASSIST low, and none with the assist.

The write margin at 1.0 V is the lowest write trip of 40 samples less the shallowest bit line of 40 samples. It is 357 mV with the assist and 213 mV without it at sf, and 368 and 217 mV at ss (write trips 214.6 and 218.4 mV, shallowest assisted bit lines -142.7 and -149.4 mV, run V1).

You can tie ASSIST low where the supply never falls under 0.95 V. A word then costs 1.26 pJ instead of 2.32 pJ at tt 1.2 V, 46 % less (run E1). Keep ASSIST high if the rail can droop further, and below 0.9 V stretch the wordline window as the table shows.

Design note
-----------

Undershoot bound
~~~~~~~~~~~~~~~~

The low bit line is taken below ground for less than 1 ns in each write. In run S1 it stays below ground for 0.75 to 0.95 ns and below -50 mV for 0.20 to 0.28 ns (tt 1.0 V, ss 1.32 V and ff 1.32 V). Two kinds of device on it then begin to conduct. Every cell on the bit line has a pass gate whose n+ drain sits on the bit line, in the p-substrate at VSS, so the drain junction is forward-biased by the undershoot. The 15 unselected pass gates also have their gate at 0 V, and once the bit line is below ground the bit line becomes their source, so each is biased on by the undershoot itself. The channel conducts long before the junction does.

Both currents were found with the deck ``doc/design_note/junction.sp``, an sg13_lv_nmos of the pass gate's size (w=0.15u l=0.18u) with its gate at 0 V and its drain swept below ground, at ff 85 C. The junction current is read at the bulk and the channel current at the source. A device is called conducting at 10 nA, because 15 unselected gates at 10 nA each take 0.15 fC in 1 ns, which is 7 mV on the 21 fF bit line. You can run the deck with ``ngspice -b junction.sp`` in its folder, with PDK=ihp-sg13g2 and the kit's ``.spiceinit`` beside it.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Bit line
     - Junction (A)
     - Channel, storage node at 0 (A)
     - Channel, storage node at 1.32 V (A)
     - Note
   * - 0 V
     - 0
     - 0
     - 1.2e-9
     - off-state leakage
   * - -0.1 V
     - 1.0e-14
     - 1.1e-8
     - 2.3e-8
     -
   * - -0.2 V
     - 1.1e-13
     - 1.9e-7
     - 3.6e-7
     -
   * - -0.3 V
     - 1.7e-12
     - 1.5e-6
     - 2.5e-6
     - the specification's floor
   * - -0.5 V
     - 9.3e-10
     - 1.3e-5
     -
     -
   * - 10 nA reached at
     - -0.574 V
     - -0.098 V
     - -0.071 V
     -
   * - 1 uA reached at
     - -0.716 V
     - -0.278 V
     - -0.247 V
     -

The channel of the unselected pass gates is therefore what bounds the undershoot. Its current grows about tenfold every 100 mV, so the 15 gates together draw about 3 to 5 uA at -0.2 V and 22 to 38 uA at -0.3 V. That current erodes the undershoot and, where the cell's high node faces the bit line, pulls charge from that node (the unselected-cell dip). The drain junctions reach 10 nA only at -0.57 V, well beyond the specification's floor of -300 mV, and each drain carries under 2 pA at that floor, so the junctions inject no significant charge into the substrate.

One supply
~~~~~~~~~~

The macro runs from the 1.2 V digital rail of the radio, which droops to 1.0 V. A static negative bit-line level would need a second supply or a charge pump, with its own clock, settling time and standby current, and it would hold the write drivers' sources below ground for the whole operation. The transient assist needs none of this. The negative level exists only on a floating bit line, for under 1 ns after the boost edge, and its depth follows the supply (about 0.15 x VDD). The macro therefore needs no second supply pin, and standby has no negative node to keep charged. The cost is that the undershoot, and with it the stress on the devices, rises with the supply (see below).

Boost capacitor
~~~~~~~~~~~~~~~

Each bit line has one cap_cmim of 1.5 um square. The kit gives the MIM about 1.5 fF/um2 and 0.04 fF/um of edge, which is 3.62 fF for this size, and scales the area term by 0.9 at bcs and 1.1 at wcs (3.28 and 3.95 fF in run S1). The top plate is on the bit line, so the bottom plate's own capacitance, which the kit leaves to extraction, loads the BIT_EN driver and not the bit line.

A MOS gate capacitor of the same value was compared with the deck ``doc/design_note/moscap.sp``. It holds an sg13_lv_nmos of 0.5 um square, its gate on BIT_EN, source and drain on the bit line and its bulk on the substrate, at tt 27 C. The row for ss and ff comes from the same deck with mos_ss at -40 C and mos_ff at 85 C in place of mos_tt, and the MIM at wcs and bcs.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Property
     - sg13_lv_nmos gate
     - cap_cmim
   * - Density
     - 13.4 fF/um2 at 1.2 V across it
     - 1.5 fF/um2
   * - Capacitance, 1.2 V across it
     - 3.34 fF
     - 3.62 fF
   * - Capacitance, 0.1 V across it
     - 0.62 fF
     - 3.62 fF
   * - Charge coupled over a 1.0 V edge, as an average capacitance
     - 2.31 fF
     - 3.62 fF
   * - Same, over a 1.3 V edge
     - 2.54 fF
     - 3.62 fF
   * - Load added to the bit line
     - 0.43 to 0.73 fF of junction and depletion
     - none in the model
   * - Average over a 1.0 V edge, ss -40 C to ff 85 C
     - 2.04 to 2.60 fF
     - 3.28 to 3.95 fF (bcs to wcs, apart from the devices' corner)
   * - Mismatch, one sigma
     - follows the threshold voltage (not simulated)
     - 1 % per square root of um2 (0.67 % for 1.5 um square)

The MOS capacitor is nine times as dense, but near the end of the edge, where BIT_EN comes within a few hundred millivolts of the bit line, the channel is gone and the capacitor falls to a fifth of its value. Its average over a 1.0 V edge is 70 % of its value at 1.0 V, and 76 % over a 1.3 V edge. That share moves with the supply and with the threshold voltage. It is smallest at ss -40 C, where the write is slowest, and it would add the threshold's mismatch to every bit line. Its source and drain are n+ junctions of the same kind as the pass gates' drains, so they would load the bit line and conduct near the same -0.57 V. The MIM model has no voltage coefficient, so the coupling ratio is set by geometry alone.

Undershoot from the coupling ratio
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the pass gates turn off, their gate charge kicks the held bit line a few millivolts below ground (the release kick). BIT_EN then falls by VDD, and the floating bit line follows by the coupling ratio r = Cb/(Cb + C_BL), so

V_under = -r x VDD - V_kick

The write testbench measures r as the fall of the low bit line while BIT_EN falls from 90 % to 10 %, divided by 0.8 VDD, infers C_BL = Cb (1 - r)/r from it, and reads the kick at the moment the pass gates' gates cross VDD/2. The table compares the formula with the simulated undershoot at each corner. The first prediction uses the testbench's own r. The second uses each corner's Cb with C_BL held at its tt 1.0 V value (21.0 fF), so that it does not depend on the corner's own coupling. Both come from run S1 on the extracted column, without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 10 8 9 9 8 9 12 12 12 11

   * - Corner
     - VDD (V)
     - Cb (fF)
     - C_BL (fF)
     - r
     - V_kick (mV)
     - -r x VDD - V_kick (mV)
     - Same, C_BL 21.0 fF (mV)
     - Simulated (mV)
     - Simulated less first prediction (mV)
   * - tt 27 C
     - 1.0
     - 3.61
     - 21.0
     - 0.147
     - 9.6
     - -156.4
     - -156.4
     - -156.1
     - +0.3
   * - tt 27 C
     - 1.32
     - 3.61
     - 20.7
     - 0.148
     - 17.3
     - -213.2
     - -211.2
     - -208.8
     - +4.4
   * - ss -40 C, wcs
     - 1.0
     - 3.95
     - 21.4
     - 0.156
     - 9.7
     - -165.6
     - -168.1
     - -163.8
     - +1.8
   * - ss -40 C, wcs
     - 1.32
     - 3.95
     - 21.4
     - 0.156
     - 15.4
     - -221.2
     - -224.5
     - -218.2
     - +3.0
   * - ff 85 C, bcs
     - 1.0
     - 3.28
     - 20.6
     - 0.137
     - 10.7
     - -148.0
     - -145.8
     - -146.4
     - +1.6
   * - ff 85 C, bcs
     - 1.32
     - 3.28
     - 20.2
     - 0.139
     - 20.2
     - -204.2
     - -198.5
     - -197.6
     - +6.6
   * - sf -40 C
     - 1.0
     - 3.61
     - 21.3
     - 0.145
     - 8.4
     - -153.6
     - -155.3
     - -154.5
     - -1.0
   * - sf -40 C
     - 1.32
     - 3.61
     - 20.8
     - 0.148
     - 17.2
     - -212.5
     - -211.0
     - -206.1
     - +6.4
   * - fs 85 C
     - 1.0
     - 3.62
     - 21.1
     - 0.146
     - 9.6
     - -155.8
     - -156.5
     - -155.9
     - -0.1
   * - fs 85 C
     - 1.32
     - 3.62
     - 20.7
     - 0.149
     - 17.6
     - -213.8
     - -211.5
     - -209.4
     - +4.5

Both predictions hold within 7 mV at every corner. The simulated undershoot is shallower than the first prediction by up to 6.6 mV at 1.32 V, where the bit line goes deepest and the unselected pass gates draw the most current during the edge (see the undershoot bound above). The extracted C_BL of about 21 fF, against the 14 fF of the schematic estimate, sets r near 0.15 rather than the 0.185 of the first budget. The release kick, 8 to 20 mV, makes up the rest of the undershoot, and it grows with the supply.

Write margin
~~~~~~~~~~~~

The snm testbench ramps the bit line of a cell that holds 1, with the wordline high and the other bit line at VDD, and reports the bit-line voltage at which the cell flips (write_trip_mv). Without the assist the write driver takes the bit line to 0 V, so the margin is the trip voltage itself. With the assist the bit line reaches the undershoot, and the margin grows by its depth.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner, 1.0 V
     - Write trip (mV), schematic bit cell, run S2
     - Undershoot (mV), extracted column, run S1
     - Margin with the assist (mV)
   * - tt 27 C
     - 345.5
     - -156.1
     - 501.6
   * - ss -40 C
     - 267.9
     - -163.8
     - 431.7
   * - ff 85 C
     - 406.2
     - -146.4
     - 552.6
   * - sf -40 C
     - 262.2
     - -154.5
     - 416.8
   * - fs 85 C
     - 420.3
     - -155.9
     - 576.1

The assist adds 146 to 164 mV at 1.0 V, which is 36 to 61 % of the cell's own margin. The smallest margin is at sf -40 C, where the weak pass gate meets the strong pull-up. A nominal cell flips within 0.15 ns at every corner, before the boost edge, which comes 0.70 to 0.95 ns after the wordline at 1.0 V, so the assist does not shorten the nominal write time (run S1 gives 0.150 ns with it and 0.149 ns without it at ss). It is there for the mismatch tail, whose cells the 40-sample runs cover.

The sense-amplifier offset is untrimmed. Its sigma over 40 samples at tt is 16.6 mV in run I. The read testbench's bit-line split at SAE was 749 mV or more at 1.0 V in run S6, against the 100 mV that the design budgets as six offset sigmas.

Device stress
~~~~~~~~~~~~~

At 1.32 V the high bit line sits at VDD while the low one is below ground, so the unselected pass gates, the keeper and the precharge devices see more than the supply for under 1 ns of each write. The write testbench reports the largest such voltage (stress_v). In run S1 it is 1.518 to 1.538 V at 1.32 V over the five corners, and 1.146 to 1.164 V at 1.0 V. The kit's sg13_lv models are stated for 1.5 V, so the stress is up to 38 mV beyond that range at the top of the supply range. No coupling ratio meets both ends of the specification's undershoot row and stays under 1.5 V at 1.32 V, and the specification's -300 mV floor accepts this.
