Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation against the kit's model cards and stdcell Liberty. A second reading of the plan and the specification added case S1. The first landing was then reviewed by reading its netlists and by single runs, which added cases D1 to D10, and the standby mode that D1 calls for was reviewed again (D11 to D15). The signed-off version was reviewed by reading and by single runs (V1 to V9), and the plan of its second version once more (W1 to W5). The table keeps each failing case, the fix that the design now carries, and the bench or run that covers it. Where a run is named, its figures are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The write driver still conducts during the boost edge: at ss 1.0 V -40 C the pass-gate gates fall 120 ps after REL, after the 60 ps BIT_EN edge, and the held bit line drains the coupled charge.
     - serious
     - REL and BIT_EN come from one chain tap through matched stages, the REL path one stage shorter, and each write driver gates its pass gates with one local NOR2. The column benches load REL with 15 more write drivers.
     - write bench: ``release_lead_ps`` and ``release_gap_ps`` at every corner and at 0.9 V
   * - R2
     - Erosion of the undershoot is largest at sf 1.0 V -40 C and was not counted: driver IR drop, the stalled cell's pull-up during the release gap and the edge.
     - serious
     - Erosion budgeted at 70 mV on the worst sample. The write-driver path is at most 500 ohm, the release gap 20 to 40 ps, and the ratio window 0.167 to 0.207.
     - write bench: ``bl_at_release_mv`` beside ``undershoot_mv``, 40 samples at sf 1.0 V -40 C; ``make crossings`` at sf -40 C with passives bcs
   * - R3
     - The SAE falling edge can corrupt Q, since the latch's low node shares charge with the bit line while an edge-clocked output latch is still transparent.
     - serious
     - The output is a NAND set-reset latch driven by the two latch nodes, which reads both nodes high as hold.
     - read bench: ``hold_errors``; macro bench samples Q just before the next SAE
   * - R4
     - The macro bench costs three times its budget, 1,400 to 2,300 s a run.
     - serious
     - The macro is budgeted at 1,800 s a run; its seconds per simulated nanosecond are measured at tt and ss before tuning.
     - the CPU budget's table, from the first whole sign-off run
   * - R5
     - The worst disturb lies outside the locked fast corner: ff 85 C 1.32 V with MIM wcs gives the deepest undershoot.
     - serious
     - Crossing runs at ff 85 C 1.32 V with passives wcs, and sf 1.0 V -40 C with passives bcs.
     - ``make crossings``: write bench at ff 85 C 1.32 V with passives wcs and sf 1.0 V -40 C with passives bcs, 40 samples
   * - R6
     - The boost edge was timed from WLEN, not from the wordline.
     - moderate
     - The edge is counted from the replica wordline's far end, 0.8 ns at tt 1.0 V and at most 1.0 ns at ss and sf -40 C.
     - write bench: ``bit_en_delay_ns``; ``write_time`` at every corner at 1.0 V
   * - R7
     - The bit-line capacitance was overestimated, so a 4.5 fF boost capacitor would pass -300 mV at ss 1.32 V with MIM wcs.
     - moderate
     - C_BL is taken from the column's operating point and Cb sized to it, about 3.2 fF.
     - write bench: ``c_bl_ff`` and ``ratio``; undershoot at 1.32 V
   * - R8
     - At 1.32 V the undershoot puts about 1.6 V across the unselected pass gates, the keeper and the precharge devices, beyond the 1.5 V of the sg13_lv models.
     - moderate
     - No coupling ratio meets both ends of the undershoot row under 1.5 V. The stress is accepted and stated.
     - write bench: ``stress_v`` at every corner
   * - R9
     - Write energy would be judged on the extracted column once it is drawn.
     - moderate
     - The energy deck takes a schematic copy of the column under its own name, written by the Makefile.
     - energy bench on ``build/netlist/rionblsram_schematic.spice``, whose columns are ``column_schematic``; its rows are labelled schematic in the sign-off report
   * - S1
     - A write after a read overwrites Q: SAE stays low, the isolation conducts, and the low bit line pulls its latch node below the output NAND's threshold.
     - serious
     - Both set-reset inputs of the output latch are gated with SAE, so the latch nodes reach it only while SAE is high.
     - read bench: ``hold_errors`` counts Q after a following write of the opposite word
   * - D1
     - Standby leakage cannot reach 2 nA per bit by sizing alone: at ff 85 C 1.32 V the cells, write drivers, boost generator, row decoder and sense amplifiers add to 10.5 nA per bit.
     - serious
     - A standby mode. STBY source-biases the array through a footer in each column and a header cuts the periphery from VDD, with clamps on the wordlines, the replica wordline and REL.
     - leakage bench from the settled standby state, with the array's and the periphery's shares; snm bench ``hold_mv`` at every corner; macro bench through standby
   * - D2
     - The energy bench held A and D constant, while the sequencer changes them inside every operation.
     - serious
     - The energy bench writes the opposite word to another row first, so that A and every D bit switch inside the window.
     - energy bench
   * - D3
     - The write driver was sized for a stalled cell that never occurs, and the 3 um pass gates' turn-off kick took ss 1.32 V past -300 mV.
     - serious
     - Drive NMOS 2 um and pass gates near 1 um, release kick at most 40 mV at 1.32 V, boost capacitor resized.
     - write bench: ``bl_at_release_mv`` and ``undershoot_mv`` at 1.0 and 1.32 V at every corner
   * - D4
     - The boost generator's drivers were four times larger than the timing needs and took about 1.2 pJ a write and most of the periphery's standby leakage.
     - serious
     - BIT_EN driver slew-sized to 40 to 60 ps at ss 1.0 V, REL and the predrivers scaled from it, the one-stage offset kept.
     - boost and write benches: edge, release lead and gap; energy bench
   * - D5
     - The write bench loaded REL like a masked word, which hid the load of 15 writing NOR gates.
     - serious
     - The neighbour columns write a full word and their selected-row cells are checked. The masked case moves to the macro bench.
     - write bench: release lead and gap on every sample; macro bench masked write
   * - D6
     - At ss 0.9 V -40 C the boost edge came after WLEN fell, and the wordline fell after PRE_N.
     - moderate
     - Boost edge inside the wordline window and wordline closed before PRE_N falls down to 0.9 V.
     - write bench at ss 0.9 V (the stretch row's run)
   * - D7
     - The read bench read the easy case, with D equal to the value read, and kept SAE high 0.4 ns past PRE_N in its second read.
     - moderate
     - D opposite to the value read, SAE inside its window.
     - read bench
   * - D8
     - The assist bought no write time at the first sizes, and the unassisted write was not compared like for like.
     - moderate
     - The snm bench prints the cell's write trip voltage, so that the margin the undershoot adds can be stated.
     - snm bench: ``write_trip_mv`` at every corner
   * - D9
     - A waveform cut inside its last number was read as good data, and repeated time stamps passed.
     - moderate
     - The reader refuses a file that does not end with a complete line, and time that does not increase.
     - tests/test_waveform.py
   * - D10
     - CI took 87 minutes and would grow with the extracted column, the model and the flow.
     - serious
     - Rows longest run first, cheaper benches (saved nodes, stored-state starts, a coarser read step, trapezoidal integration and 200 ps steps in the macro bench, the read row's other cells as one multiplied instance, 5 mV butterfly steps), and the CPU table kept.
     - the CPU table and the CI wall time of each whole run: 47 minutes in run I
   * - D11
     - Sense-amplifier wells on the collapsed VDDP would be forward-biased by the precharged bit lines.
     - serious
     - Every PMOS whose drain touches a bit line or a sense node keeps its n-well on VDD. The latch pull-ups stay on VDD as well.
     - leakage bench's periphery share
   * - D12
     - Paths from precharged bit lines through the pass gates and the sense amplifier's tail go round the header.
     - serious
     - The bit lines float in standby (PRE_N high with STBY) and are precharged again in the wake-up period.
     - leakage bench; macro bench wake-up
   * - D13
     - Source bias alone cannot bring the cells to 0.6 nA per bit, because the off pull-up gains only from its lower drain voltage.
     - serious
     - The cell's pull-up is 0.18 um long, and the footer holds VSSA with two minimum diodes in series.
     - leakage bench's array share; ``hold_mv``, ``snm_mv`` and ``write_trip_mv`` at every corner
   * - D14
     - The header's droop when REL, BIT_EN and the wordline switch was unbudgeted and unseen by the write rows.
     - moderate
     - MOS decoupling on VDDP behind the header, and the header and VDDP load in the write and read benches.
     - write bench: ``vddp_droop_mv``
   * - D15
     - Standby settling takes milliseconds at cold, so a plain standby interval proves nothing.
     - moderate
     - The settled state comes from an operating point with the stored states and the rails held (source stepping, or ngspice's transient op on the samples where source stepping fails), checked by a 2 us transient that prints the drift and any flipped cell. Wake-up starts from a forced collapsed state.
     - leakage bench; macro bench from the collapsed state at every corner
   * - V1
     - The assist buys nothing in the specified range: at ss 1.0 V -40 C the cell flips 0.151 ns after the wordline with the assist and 0.150 ns without, about 0.8 ns before BIT_EN falls, and the assist costs 0.93 of the 2.09 pJ a word.
     - serious
     - The cell keeps its sizes (W1). The assist's worth is measured as write margin and write Vmin, with and without it, and its energy is budgeted at 0.5 pJ a word above the unassisted write.
     - write bench: ``write_time_ns`` and ``write_time_noassist_ns`` at every corner; snm bench: ``write_trip_mv``; ``make assist`` (write Vmin and margin, recorded in the datasheet); energy bench: ``write_energy_noassist_pj`` beside ``write_energy_pj``
   * - V2
     - The benches loaded the row wires for a 3 um pitch on the 11.84 um drawn column. With the drawn pitch's wire the release lead at ss 1.0 V fell from +3.5 to -22 ps, and to -52 ps at ss 0.9 V.
     - serious
     - Every row wire carries one extracted column track per column (``spice/row_tracks.spice``, written by ``layout/row_tracks.py`` from the extraction), and REL is retimed against that load.
     - rows ``release_lead`` (every corner at 1.0 V) and ``release_lead_0v9`` (ss 0.9 V), 40 samples
   * - V3
     - The wordline was still open when precharge started: at ss 0.9 V its far end fell under 10 % 0.35 ns after PRE_N fell with the drawn loads.
     - serious
     - The wordline's fall path is made as strong as its rise in the row driver, the predecoder and the replica row.
     - rows ``wordline_closed`` (every corner at 1.0 V) and ``wordline_closed_0v9`` (ss 0.9 V), 40 samples
   * - V4
     - Retention through standby was never read back: the macro bench booted with every cell at 0 and wrote each row before reading it, and the benches started from VSSA at 0.25 V where the settled level is 0.39 to 0.56 V at -40 C.
     - serious
     - The macro bench starts from the corner's own settled standby with a pattern in every row, wakes and reads every row back before it writes.
     - macro bench at every corner (``function`` row, retention reads counted in ``errors``); row ``hold_margin`` at every corner at 1.0 and 1.32 V, 40 samples
   * - V5
     - A failed sense or a stalled write could pass: an output that crossed half supply and fell back gave a finite access time, and a write that stalled at 1.32 V printed nan beside finite figures while no row at 1.32 V read ``write_fail``.
     - serious
     - An output counts only if it stays valid to the end of its window, and every failure count is read by a row at every supply that its bench runs.
     - tests of the read and write measurements on synthetic cases of both kinds; rows ``write_failures``, ``unselected_flips``, ``unselected_flips_0v9`` and ``read_hold_errors``
   * - V6
     - The sequencer was timed at the slow Liberty's 1.08 V, not at the macro's 1.0 V, and the reset test watched the outputs only from the first falling edge after reset.
     - moderate
     - A delay ratio from kit stdcells simulated at ss 1.0 V, -40 and 85 C, against the Liberty's own corner, is applied as a derate in a second timing pass, and the outputs are known from reset's assertion.
     - row ``sequencer_setup_slack_1v0``; reset test from reset's assertion
   * - V7
     - Smaller findings: the read bench's 15 load cells were one multiplied instance, ``column_write`` and the write bench disagreed at ss without an explanation, the assisted write of a 1 was never simulated, and the ``boost`` bench ran under no row.
     - moderate
     - The load cells are 15 instances, the column bench's comments explain the difference, the write bench also writes a 1 with the assist, and the ``boost`` bench is removed.
     - read bench; column bench; write bench
   * - V8
     - Style: leaf schematics without wires, decks unrolled index by index, runners mixed with readers, and the sequencer's port list copied into four testbenches.
     - moderate
     - Repeated deck lines come from ``benches/generate.py``, which the tests check, per-cell counts move into the measurement scripts, the runners move to ``benches/``, and the four testbenches that drive the sequencer share one harness. All nine leaf schematics are redrawn with wires, each with a symbol, and xschem's netlists are equal to the earlier ones line for line.
     - ``tests/test_generated.py``; the measurement tests; the netlists of ``make netlists`` compared with the earlier ones
   * - V9
     - The pins named no SAE driver, and with sg13g2_buf_8 the read fails at ss 1.0 V -40 C on the drawn columns.
     - serious
     - The pin tables ask for sg13g2_buf_16 or stronger.
     - open: no testbench drives the SAE of 16 drawn columns
   * - W1
     - A longer pass gate does not move the write trip on this kit (257 mV at 0.18 um, 256 mV at 0.30 um, sf -40 C 1.0 V), because of the reverse short-channel effect, and a 1.2 um pass gate doubles the tile.
     - serious
     - The cell keeps its sizes; the assist's worth is shown as write margin and write Vmin.
     - ``make assist``
   * - W2
     - At a trip near 0 V the transient boost could not write the worst sample, since the landed write path is about 2.8 kohm and a stalled cell holds the line near +30 mV at release.
     - serious
     - The cell stays (W1). The write bench prints the write path's resistance, and the Vmin search shows where the assist starts to matter.
     - write bench: ``write_path_ohm``; ``make assist``
   * - W3
     - A replica row of real cells would sit on every bit line and cut the undershoot from about -88 to -30 mV.
     - serious
     - The replica row's cells have no bit-line contacts (a layout item of the pitch-matched column).
     - open: the replica row is not drawn yet, so no run covers it; the schematic replica row has gate loads only
   * - W4
     - The 64x16 bank's full pattern costs about five hours a run.
     - serious
     - The bank's function row in CI runs a short pattern; the full pattern is a make target.
     - open: the 64-row bank is not built yet
   * - W5
     - The assist's logic cannot fit the first draft's 0.13 pJ: REL, BIT_EN's drivers, the replica row and the chain take about 0.6 pJ as sized and 0.35 pJ at minimal sizes.
     - serious
     - The assist's budget is 0.5 pJ a word above the unassisted write, and a word with the assist at most 1.7 pJ.
     - energy bench: ``write_energy_pj`` beside ``write_energy_noassist_pj``

The covering runs are ``signoff run signoff/rionblsram.toml`` in CI (40 samples at each corner, the column benches on the drawn column's extraction) and ``make crossings`` (40 samples at each of four crossings), whose figures are in the crossing results. Their figures against each case:

- R1 and R2: with the drawn row loads and the retimed release, the release lead is 17.8 to 34.9 ps at ss 1.0 V -40 C and 2.4 to 28.2 ps at ss 0.9 V over 40 samples (write bench, extracted column, before the sign-off run of this version), and the low bit line is 7 to 13 mV below ground when the pass gates reach 50 %, so no coupled charge is lost through a driver still on. The release gap is 57 to 83 ps there, over the plan's 20 to 40 ps budget, which no row holds.
- R5: at ff 85 C 1.32 V with passives wcs the undershoot reaches -223.7 mV and the unselected-cell dip 12.6 mV, with no flip.
- R6: the boost edge comes 0.81 ns after the wordline at tt 1.0 V and 0.95 ns at ss 1.0 V -40 C (``signoff sim`` of the write bench without mismatch, extracted column).
- R7: the extracted bit line is 19 to 22 fF as the write bench reads it, and the 1.5 um boost capacitors give a coupling ratio of 0.13 to 0.16.
- R8: the largest device voltage in the column is 1.51 to 1.54 V at 1.32 V.
- R9: the energy bench runs on the schematic copy ``column_schematic``.
- V1, W1, W2: over 40 samples at sf and ss -40 C (``make assist``, run V1 of the datasheet), every sample writes with the assist down to 0.70 V, the lowest supply tried, with the wordline window stretched from 0.9 V down. With ASSIST low the write Vmin is 0.75 V at sf and 0.85 V at ss, and at 0.9 V with the sequencer's own 1.6 ns window 4 of 40 samples at ss fail. The write margin at 1.0 V is 357 mV with the assist against 213 mV without at sf, and 368 against 217 mV at ss. The write path is 2.7 kohm at tt 1.0 V (``write_path_ohm``).
- V3: the wordline closes 0.30 ns before PRE_N falls at ss 1.0 V and 0.044 ns before at ss 0.9 V (nominal).
- V4: from each corner's settled standby the macro reads back every row with no wrong bit at tt, ss, sf and fs (nominal, trtol 7) and at tt and ff (nominal, trtol 4); the worst hold margin is 128.0 mV at sf 1.0 V over 40 samples.
- V6: the stdcell chain is 1.32 times slower at ss 1.0 V -40 C than at the slow Liberty's corner, and the setup slack at 1.0 V is -0.085 ns, an open item.

Cases that held
---------------

These cases were worked through the plan and found to hold. They are kept so that a later change can be checked against them.

- The keeper does not fight the write driver. In a masked column both bit lines fall by the coupling ratio times VDD when BIT_EN falls, and the keeper restores the higher one, so a masked column neither flips nor goes negative. The write bench carries 15 masked columns on the selected row.
- Precharge recovers a boosted bit line well before the next read.
- The delay chain's spread at 0.9 V stays inside the 1.6 ns wordline window.
- Forward bias of the bit-line drain junctions at -0.3 V draws only nanoamps.
- A MIM capacitor near the kit's minimum size is legal and matches to under 1 %.
- The BIT_EN edge of 60 ps at ss needs an NMOS driver near 15 um.
- Read SNM sigma of 18 to 24 mV leaves margin over 80 mV at the worst of 40 samples with 150 mV nominal.
- Sense-amplifier offset sigma is near 15 mV for a 1 um by 0.13 um latch pair.
- Write energy was estimated at about 1.6 pJ. The schematic gives about 2.1 pJ at tt 1.2 V once the sense amplifier's low inverters draw no current during writes.
- Standby leakage could be neither confirmed nor ruled out by reading. Without a standby mode the leakage bench gave 10.6 to 11.1 nA per bit (D1); with it, 1.48 to 1.56 nA per bit over 40 samples at ff 85 C 1.32 V.
