CPU budget
==========

Every run is one ngspice thread. The whole CI run K2 (see the README's results) took 41.7 minutes wall on 8 cores and 17,800 cpu-seconds, the user and system time of ``.ci/run`` and everything that it started, taken with ``/usr/bin/time``. Run L, the last commit's own run, took 43.5 minutes and 19,200 cpu-seconds; its write runs took 13.7 s against 12.2 s (median) and its macro runs 1,000 s against 961 s, and which share of that comes from the generated decks' larger saved waveforms and which from the machine was not measured. Both are over the 13,000 cpu-seconds that would let a 2-core machine end inside its 120 minutes: on 2 cores the run would take 150 to 160 minutes.

The table gives each bench's share. Its seconds are each run's wall time, from its start to the last file that it wrote, while eight runs shared the eight cores and other work ran on the machine, so they are a few percent above the runs' own cpu time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run, median (range)
     - Seconds in all
     - Netlist of the column
   * - write
     - 440 (5 corners x 2 supplies x 40, and 40 at 0.9 V)
     - 12.2 (8 to 21)
     - 5,523
     - extraction
   * - macro
     - 5
     - 961 (954 to 999)
     - 4,863
     - schematic copy
   * - read
     - 200
     - 9.3 (7 to 14)
     - 1,883
     - extraction
   * - energy
     - 40
     - 35 (30 to 46)
     - 1,443
     - schematic copy
   * - leakage
     - 40
     - 31 (18 to 123)
     - 1,358
     - extraction
   * - snm
     - 400 (5 corners x 2 supplies x 40)
     - 3.3 (2 to 7)
     - 1,332
     - (bit cell)
   * - model
     - 5
     - 71, with two ngspice runs at a time
     - 356
     - extraction
   * - offset
     - 40
     - 5.0 (4.5 to 7)
     - 205
     - (sense amplifier)
   * - flow
     - 1
     - 172
     - 172
     - (OpenROAD)
   * - logic
     - 1
     - 1
     - 1
     - (Icarus)
   * - faults: ``bitcell_swapped_sizes`` (snm, 200 runs), ``boost_capacitor_oversized`` (netlists, layout and model, 5 runs), ``sae_one_period_early`` (logic)
     -
     - 306, 141 and 1 wall
     - about 830
     -
   * - column (DRC, LVS, extraction, column_write, layout fault), the build and the tests
     -
     -
     - the rest, about 600
     -

The sign-off of the macro's rows took 36 minutes wall and its three faults 5 minutes. The five macro runs start at once, since the locked rows stand longest run first, and set the wall time.

Levers in use
-------------

- KLU in the macro, energy, leakage, read and write benches, and saved nodes only in every transient.
- The macro bench at a reltol of 2e-3 with trapezoidal integration, vntol 0.1 mV, abstol 0.1 nA, steps of at most 200 ps and a trtol of 4 (``set xtrtol=4``, since the bridges cut ngspice's trtol to 1). Against a reltol of 1e-3, every Q edge moves by at most 18 ps over the first 40 ns at tt in 79 % of the time, and whole runs at ss and ff read every bit right.
- The write, read and energy benches with trapezoidal integration: a quarter less time each. It moves the write rows' figures by at most 0.2 mV and 3 ps and BIT_EN's delay by 5 ps, the read access by 0.7 ps at tt and 5.9 ps at ss, and the energies by under 0.4 % against the reference of reltol 1e-4, gear and 20 ps steps.
- The energy bench with steps of at most 50 ps, and the offset search with steps of at most 10 ps, where the print step had capped them at 1 ps (a quarter of the time, the same offsets within one bisection step).
- The snm bench's butterflies in 10 mV steps (margins within 0.35 mV of 5 mV steps).
- The write bench at a reltol of 3e-4 and its operating point straight to gmin stepping; the leakage bench's operating point by source stepping alone.

Tried and not used
------------------

- A reltol of 1e-3 in the write bench would save a third but moved the undershoot by 5 mV.
- The snm bench's write ramp over 20 ns instead of 100 ns moved the write trip by 25 mV, since the cell flips slowly near its trip point.
- The macro bench's clock and reset as digital events (d_source) halved its time, and a 50 ps clock bridge cut a sixth, but both made Icarus report time reversals at ss (see the design failures). A trtol of 6 together with a reltol of 2e-3 moved Q edges by 60 ps without saving time.
- The leakage bench's plain Newton operating point fails and falls back to source stepping, so it only adds time.
- The write bench's 15 neighbour columns hold 44 % of its devices. They stay, because their 15 written cells are counted by the write-failure rows and their MIMs load BIT_EN.

What is left
------------

Most of the time is the kit's PSP devices' evaluation: a write run spends 90 % of its analysis in loading the matrix of about 850 devices, and the macro about 3,000. The 13,000 cpu-seconds need either fewer runs of the write bench than the locked rows' 440 conditions and samples, or a macro bench that is not the whole 16x16 array on transistors at five corners, and neither is done.
