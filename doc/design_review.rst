Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation against the kit's model cards and stdcell Liberty. A second reading of the plan and the specification added case S1. The table keeps each failing case, the fix that the design now carries, and the bench or run that covers it. Where a run is named, its figures are in the README's results table.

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
     - write bench: ``bl_at_release_mv`` beside ``undershoot_mv``, 40 samples at sf 1.0 V -40 C; crossing sf with MIM bcs (not yet run)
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
     - write bench at the crossings, 40 samples (not yet run)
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
     - energy bench, once the column is drawn (not yet built)
   * - S1
     - A write after a read overwrites Q: SAE stays low, the isolation conducts, and the low bit line pulls its latch node below the output NAND's threshold.
     - serious
     - Both set-reset inputs of the output latch are gated with SAE, so the latch nodes reach it only while SAE is high.
     - read bench: ``hold_errors`` counts Q after a following write of the opposite word

The covering runs so far are schematic runs of ``signoff run signoff/rionblsram.toml`` (40 samples at each corner) and single runs of the boost generator's own bench. Their figures against each case:

- R1: the release lead is positive in every write-bench sample but one at ss 1.0 V -40 C (-0.45 ps), and the release gap spans 14 to 48 ps over all corners and supplies, so neither budget is met yet.
- R2: the low bit line sits at -58 to -75 mV when the pass gates reach 50 %, since the pass gates' own release kick outweighs the erosion. The crossing run at sf with MIM bcs has not been made.
- R6: the boost edge comes 0.78 to 0.82 ns after the wordline at tt 1.0 V and 0.92 to 0.97 ns at ss 1.0 V -40 C.
- R7: the effective coupling over the BIT_EN edge is 0.10 to 0.13 and C_BL 15 to 19 fF. The undershoot at ss 1.32 V reaches -302 mV on one sample.
- R8: the largest device voltage in the column reaches 1.62 V at ss 1.32 V.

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
- Write energy was estimated at about 1.6 pJ. The schematic gives 2.66 to 2.69 pJ over 40 samples, of which the boost generator takes about 1.2 pJ, so this case no longer holds and the row is open.
- Standby leakage could be neither confirmed nor ruled out by reading. The leakage bench gives 10.6 to 11.1 nA per bit over 40 samples at ff 85 C 1.32 V, so the row is open.
