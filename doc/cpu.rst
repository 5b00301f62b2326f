CPU budget
==========

Every run is one ngspice thread. The seconds below are measured on this project's eight-core machine with single schematic runs (``signoff sim signoff/rionblsram.toml BENCH --corner C --samples 0``, and one 40-sample write run), while other simulations shared the cores, so they are upper figures.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in ``signoff run``
     - Seconds a run
     - cpu-s
   * - write
     - 440 (5 corners x 2 supplies x 40, and 40 at 0.9 V)
     - 20 to 29
     - about 11,000
   * - read
     - 200
     - 9 to 15
     - about 2,500
   * - snm
     - 200
     - 1
     - about 200
   * - offset
     - 40
     - 18
     - about 730
   * - energy
     - 40
     - 107
     - about 4,300
   * - leakage
     - 40
     - 84
     - about 3,400
   * - macro
     - 5
     - 1,560 at tt (5.0 s per simulated ns)
     - about 9,000
   * - total
     -
     -
     - about 31,000, some 65 minutes on 8 cores

The macro bench runs at a reltol of 1e-3, since it judges only the words read back. That halves its Newton iterations against the configuration's 1e-4, which the column benches keep for their timing figures: on the write bench the looser tolerance moved the boost edge by 4 % and the undershoot by 5 %, too much for those rows.

The whole of ``signoff run`` is well over the 30 minutes aimed at, though inside the 120 minutes that continuous integration allows. The write bench is the largest item. Two thirds of its devices are the 15 masked columns of the selected row, which load the wordline, REL and BIT_EN as the real row does.
