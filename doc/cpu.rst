CPU budget
==========

Every run is one ngspice thread. The table gives the seconds of one run of each bench on the present circuits, with the source of each figure, and the cpu-seconds of a whole ``signoff run signoff/rionblsram.toml``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - cpu-s
     - Source of the seconds
   * - write
     - 440 (5 corners x 2 supplies x 40, and 40 at 0.9 V)
     - about 16
     - about 7,000
     - 480 runs of ``make crossings`` on six cores
   * - read
     - 200
     - 10.7
     - 2,140
     - one run at tt 1.0 V, ``signoff sim ... read -j 1``, after the step was raised from 10 to 25 ps (14.6 s before)
   * - snm
     - 200, and 200 more for the planted bit-cell fault
     - about 4
     - about 1,600
     - one run at tt 1.0 V; the hold and write-trip parts added a 100 ns transient with a 0.2 ns step
   * - offset
     - 40
     - 15.5
     - 620
     - the first whole sign-off (unchanged bench)
   * - energy
     - 40
     - 94 (at most 120)
     - 3,770
     - ngspice's analysis time in the whole sign-off started at the end of this work
   * - leakage
     - 40
     - about 60
     - about 2,400
     - 40 samples at ff, ``signoff sim ... leakage --samples 40``, with KLU
   * - macro
     - 5
     - 1,191 to 1,234
     - about 6,100
     - single runs at tt and ss with KLU (1,387 s at tt without it, on an older power switch)
   * - column (DRC, LVS, extraction, column_write, layout fault)
     - 3 column_write runs
     - 
     - under 60
     - ``signoff run signoff/column.toml``, 19 s wall
   * - total
     -
     -
     - about 23,700
     -

KLU is used by the macro and leakage benches, where it saves 14 and 35 %. In the read bench it changed nothing, so it is not used there. The macro bench runs at a reltol of 1e-3, since it judges only the words read back, while the column benches keep the configuration's 1e-4 for their timing figures.

The rows stand longest run first, so the five macro runs start at once and end after about 21 minutes, while the other three cores work through the energy and leakage runs. The whole sign-off is then set by the remaining write, read and snm runs on eight cores.

The whole CI run on a clean clone with an empty HOME, on the commit "Write path: 2 um drivers and 0.5 um pass gates, ...", took 3,560 s (59 minutes) wall and ended SIGNOFF PASS on the column and SIGNOFF OPEN on the macro. Its first 20 minutes shared the machine with the crossing runs at the lowest priority, so it is an upper bound, just inside the 60-minute aim. In that run the offset bench did not run (its deck had the sense amplifier's old ports, mended since), which adds about 620 cpu-s.
