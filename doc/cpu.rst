CPU budget
==========

Every run is one ngspice thread. The table gives the seconds of one run of each bench in the whole CI run I (see the README's results), measured from each run's start to the last file it wrote while eight runs shared the eight cores, and the cpu-seconds of the bench in that run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - cpu-s
     - Netlist of the column
   * - macro
     - 5
     - 1,203 to 1,310
     - 6,318
     - schematic copy
   * - write
     - 440 (5 corners x 2 supplies x 40, and 40 at 0.9 V)
     - 13.8 (9 to 22)
     - 6,053
     - extraction
   * - energy
     - 40
     - 55 (47 to 64)
     - 2,204
     - schematic copy
   * - read
     - 200
     - 8.0 (6 to 13)
     - 1,603
     - extraction
   * - leakage
     - 40
     - 34 (19 to 108)
     - 1,345
     - extraction
   * - offset
     - 40
     - 18
     - 704
     - (sense amplifier)
   * - snm
     - 200
     - 2.9 (2 to 5)
     - 574
     - (bit cell)
   * - model
     - 5
     - 57 wall, with two ngspice runs at a time
     - about 570
     - extraction
   * - flow
     - 1
     - 104 wall
     - about 400 (from a single ``signoff sim`` run)
     - (OpenROAD)
   * - logic
     - 1
     - 1
     - 1
     - (Icarus)
   * - faults: ``bitcell_swapped_sizes`` (snm, 200 runs), ``boost_capacitor_oversized`` (netlists, layout and model, 5 runs), ``sae_one_period_early`` (logic)
     - 
     - 315, 127 and 1 wall, on two cores each
     - about 900
     -
   * - column (DRC, LVS, extraction, column_write, layout fault)
     - 3 column_write runs
     -
     - under 60
     - extraction

The whole CI run I took 47 minutes (2,806 s) wall: 41 minutes for the 18 rows, 5 minutes for the three faults, of which the snm bench's 200 runs for ``bitcell_swapped_sizes`` on two cores are the tail, and under a minute for the tools, the build, the tests and the column's own sign-off. The five macro runs start at once, since the locked rows stand longest run first, and share the machine with the energy and leakage runs for their first 20 minutes.

Run F took 105 minutes, and its macro runs 2,976 to 3,233 s each. A single macro run at tt on an otherwise idle machine took 1,259 s with the settings of run F, and the circuits of the commit before the drawn column took the same time over the first 60 ns of the bench (228 s against 232 s), so the circuits were not the cause. What else ran on the machine during run F was not recorded.

Levers in use:

- KLU in the macro, energy, leakage, read and write benches.
- The macro bench at a reltol of 1e-3 with trapezoidal integration, vntol 0.1 mV, abstol 0.1 nA and steps of at most 200 ps. Against gear, the default tolerances and 100 ps, every Q and SAE edge moves by at most 10 ps (tt), and a run takes 79 % of the time. A reltol of 2e-3 saved a further 8 % and steps of 400 ps cost time, so neither is used.
- The energy bench at a reltol of 1e-3 and from stored states. Trapezoidal integration saved 6 % and moved the energy by 0.4 %, and steps of at most 50 ps saved 22 % and moved it by 0.8 %, so neither is used.
- The write bench at a reltol of 3e-4 and the operating point straight to gmin stepping. Its 15 neighbour columns stay separate instances, since a multiplier does not reach the kit's MIM capacitor (see the design failures). Trapezoidal integration would save a quarter but moved the BIT_EN delay by 7 ps, so the column benches keep gear.
- The read bench with KLU, a reltol of 3e-4, steps of at most 50 ps, and the 15 other cells of the row as one cell with a multiplier of 15, since they only load the wordline (60 % of the time, access time 1.4 to 1.7 ps later at tt and ss).
- The snm bench's butterflies in 5 mV steps (margins within 0.1 mV of 2 mV steps, in 60 % of the analysis time).
- The leakage bench's operating point by source stepping, skipping gmin stepping (see the design failures).
- Saved nodes only in every transient.
