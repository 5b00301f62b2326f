CPU budget
==========

Every run is one ngspice thread. The seconds below are the wall time of each run in one whole ``signoff run signoff/rionblsram.toml`` on this project's eight-core machine (run A of the README), with eight runs sharing the cores, so they are near the cpu-seconds.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds a run
     - cpu-s
   * - write
     - 440 (5 corners x 2 supplies x 40, and 40 at 0.9 V)
     - 34.2
     - 15,053
   * - read
     - 200
     - 17.2
     - 3,449
   * - snm
     - 200
     - 0.5
     - 99
   * - offset
     - 40
     - 15.5
     - 622
   * - energy
     - 40
     - 158.5
     - 6,342
   * - leakage
     - 40
     - 64.9
     - 2,597
   * - macro
     - 5
     - 1,399 to 1,632
     - 7,358
   * - total
     -
     -
     - 35,520

Two benches were made cheaper after run A. The write bench dropped the third operation of its run (the same cell written a second time with the assist), which is a third of its transient, and the energy bench starts from the stored states without an operating point, which took two thirds of its run; against the operating-point start its figure differs by 0.13 %. Both are estimated to save about 7,000 cpu-s.

The macro bench runs at a reltol of 1e-3, since it judges only the words read back. That halves its Newton iterations against the configuration's 1e-4, which the column benches keep for their timing figures: on the write bench the looser tolerance moved the boost edge by 4 % and the undershoot by 5 %, too much for those rows.

signoff takes the runs in the order of the specification's rows, so the five macro runs start last, once the other benches have finished, and the slowest of them sets the end. In run A the other benches took about 58 minutes and the macro runs 27 more, 87 minutes in all. With the two savings above the whole run is estimated at about 70 minutes. This is well over the 30 minutes aimed at, though inside the 120 minutes that continuous integration allows. The write bench is the largest item. Two thirds of its devices are the 15 masked columns of the selected row, which load the wordline, REL and BIT_EN as the real row does.
