CPU budget
==========

Every run is one ngspice thread. The table gives the seconds of one run of each bench in the whole CI run F (see the README's results), measured from each run's start to the end of its log while eight runs shared the eight cores, and the cpu-seconds of the bench in that run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - cpu-s
     - Netlist of the column
   * - macro
     - 5
     - 2,976 to 3,233
     - 15,366
     - schematic copy
   * - write
     - 440 (5 corners x 2 supplies x 40, and 40 at 0.9 V)
     - 27 (6 to 37)
     - about 11,800
     - extraction
   * - read
     - 200
     - 29.4
     - 5,874
     - extraction
   * - energy
     - 40
     - 93 (77 to 121)
     - 3,737
     - schematic copy
   * - leakage
     - 40
     - 76 (39 to 252)
     - 3,036
     - extraction
   * - snm
     - 200, and 200 more for the planted bit-cell fault
     - 8.2
     - about 3,300
     - (bit cell)
   * - offset
     - 40
     - about 15
     - about 600
     - (sense amplifier)
   * - model (5 corners, and 5 more for its planted fault)
     - 10
     - about 225 cpu-s, from single ``signoff sim`` runs at tt and ff (eight ngspice runs, two at a time)
     - about 2,250
     - extraction
   * - logic (and its planted fault)
     - 2
     - about 3
     - under 10
     - (Icarus)
   * - flow
     - 1
     - 300 wall, 395 cpu-s in a single ``signoff sim`` run
     - about 400
     - (OpenROAD)
   * - column (DRC, LVS, extraction, column_write, layout fault)
     - 3 column_write runs
     -
     - under 60
     - extraction

The whole CI run F took 105 (6,311 s) minutes wall, over the 60-minute aim. The macro bench is most of the excess: its five runs start at once, since the locked rows stand longest run first, and took 50 to 54 minutes each while the other benches shared the remaining three cores, against 1,191 to 1,234 s in run E on the schematic column with the earlier sizes. Its deck and solver settings (KLU, reltol 1e-3) did not change, so the cause lies in the circuits that changed since (the sense amplifier's output stage, the boost generator's drivers, the boost capacitors, the sequencer); it has not been found. A single run of the macro bench on the 16 extracted columns took 42 cpu-minutes at tt on a lightly loaded machine, so the schematic copy is kept for it.

Levers in use: KLU in the macro, energy, leakage and write benches; a reltol of 1e-3 in the macro and energy benches, and of 3e-4 in the write bench, each compared against 1e-4 in its deck's comment; source stepping in place of gmin stepping for the leakage bench's operating point; stored-state starts in the energy bench; saved nodes only.
