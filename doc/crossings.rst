Crossings
=========

The corners of the specification pair each process with one end of the passives and the temperature. Each block's shortest bench was also run at the crossings that the specification's ranges allow, where the pairing is the other way round. These runs are made by ``make crossings`` and are not part of CI. The corners are defined in ``crossings/rionblsram.toml``, which adds them to the project's configuration.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
   * - ss_cold_bcs
     - ss
     - 1.0
     - -40
     - bcs (weakest boost)
   * - sf_cold_bcs
     - sf
     - 1.0
     - -40
     - bcs (slowest write with the weakest boost)
   * - ff_hot_wcs
     - ff
     - 1.32
     - 85
     - wcs (deepest undershoot, worst dip)
   * - ff_hot_low
     - ff
     - 1.0
     - 85
     - bcs

Rows at a supply of their own (the undershoot at 1.0 and 1.32 V, the dip at 1.32 V, the stretch row at 0.9 V) run at that supply at each crossing.

Results
-------

The snm, write and read benches ran with 40 samples at each crossing as ``signoff sim crossings/rionblsram.toml snm write read --corner ss_cold_bcs,sf_cold_bcs,ff_hot_wcs,ff_hot_low -j 8 --out build/signoff/crossings`` (the first command of ``make crossings``), on the present circuits, with the drawn column's extraction in the write and read benches (run C, 22.4 minutes wall and 150 cpu-minutes with its leakage part). That run's write bench had its neighbour columns as multiplied instances, which left most of their boost capacitors out (see the design failures), so the write bench ran again on the testbenches of run I as ``signoff sim crossings/rionblsram.toml write --corner ss_cold_bcs,sf_cold_bcs,ff_hot_wcs,ff_hot_low -j 8 --out build/signoff/crossings_write`` (run C2, 14 minutes). The write rows and the budgets below are from C2, the read and snm rows from C. Every row was met.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst of 160 (or 320)
     - Where
   * - Undershoot (mV)
     - -300 to -80
     - -223.68 to -143.39
     - ff_hot_wcs 1.32 V (deepest), sf_cold_bcs 1.0 V (shallowest)
   * - Write time, 1.0 V (ns)
     - 1.3
     - 0.179
     - ss_cold_bcs
   * - Write time with the assist off, 1.0 V (ns)
     - printed only
     - 0.185
     - ss_cold_bcs
   * - Read access, 1.0 V (ns)
     - 3.5
     - 2.085
     - ss_cold_bcs
   * - Read SNM, 1.0 V (mV)
     - 80
     - 134.4
     - ff_hot_wcs
   * - Unselected-cell dip, 1.32 V (mV)
     - 250
     - 12.6
     - ff_hot_wcs
   * - Unselected cells flipped, 1.32 V
     - 0
     - 0
     -
   * - Write failures, 0.9 V (stretch)
     - 0
     - 0
     -

The plan's budgets that no locked row gates were read from the same runs (range over 40 samples).

.. list-table::
   :header-rows: 1

   * - Budget
     - Plan
     - ss_cold_bcs
     - sf_cold_bcs
     - ff_hot_wcs
     - ff_hot_low
   * - Release lead, 1.0 V (ps)
     - positive
     - -8.2 to 8.6
     - 2.8 to 18.9
     - 15.0 to 31.6
     - 10.8 to 26.9
   * - Release lead, 0.9 V (ps)
     - positive
     - -29.3 to -0.7
     - -3.6 to 17.5
     - 15.3 to 34.4
     - 10.6 to 30.3
   * - Release gap, 1.0 V (ps)
     - 20 to 40
     - 26.1 to 43.0
     - 29.8 to 46.4
     - 39.1 to 55.7
     - 34.0 to 50.6
   * - Release gap, 1.32 V (ps)
     - 20 to 40
     - 23.4 to 32.2
     - 25.3 to 33.8
     - 32.5 to 42.5
     - 28.0 to 37.9
   * - BIT_EN fall, 1.0 V (ps)
     - 40 to 60 at ss
     - 44.1 to 47.2
     - 36.5 to 38.9
     - 34.0 to 36.2
     - 31.8 to 33.7
   * - VDDP droop, 1.0 V (mV)
     - 30 at ss 1.0 V
     - 28.8 to 30.2
     - 29.6 to 31.7
     - 32.8 to 35.7
     - 33.5 to 36.3
   * - VDDP droop, 1.32 V (mV)
     -
     - 42.4 to 44.8
     - 42.8 to 45.7
     - 45.9 to 49.1
     - 47.2 to 50.5
   * - Largest device voltage, 1.32 V (V)
     - 1.5 (model statement)
     - 1.51 to 1.52
     - 1.51 to 1.52
     - 1.54
     - 1.52

The release lead is negative on the cold, weak-boost samples (ss_cold_bcs at 1.0 and 0.9 V, sf_cold_bcs at 0.9 V), and the release gap passes 40 ps on the fast crossings at 1.0 V. The two budgets pull against each other: at ss 1.0 V the lead needs a gap of at least BIT_EN's 90 % to 50 % time plus the pass gates' 50 % to 0.3 V time, about 35 ps, near the top of the 20 to 40 ps window, while the REL path, being made of gates, speeds up more than the BIT_EN path from cold to hot. Neither budget binds a locked row: the low bit line is 5 to 47 mV below ground when the pass gates are at 50 % (``bl_at_release_mv``), so no coupled charge is lost through a driver that is still on, and every undershoot and write-time row is met. The VDDP droop exceeds 30 mV at 1.32 V and on the fast crossings, where the supply's headroom is larger.

Leakage
-------

The leakage bench ran with 40 samples at the two fast, hot crossings as ``signoff sim crossings/rionblsram.toml leakage --corner ff_hot_wcs,ff_hot_low -j 8 --out build/signoff/crossings_leakage`` (the second command of ``make crossings``), with the drawn column in every column of the macro. The ff row is that of run I.

.. list-table::
   :header-rows: 1

   * - Corner
     - Leakage (nA per bit)
     - Columns' share
     - Periphery's share
     - Cells flipped
   * - ff (85 C, 1.32 V, passives bcs), run I
     - 1.483 to 1.561
     - 0.951 to 1.024
     - 0.518 to 0.567
     - 0
   * - ff_hot_wcs
     - 1.490 to 1.557
     - 0.954 to 1.025
     - 0.518 to 0.567
     - 0
   * - ff_hot_low (1.0 V)
     - 1.295 to 1.359
     - 0.811 to 0.878
     - 0.471 to 0.513
     - 0

Every sample meets the 2 nA row, but none meets the plan's 1 nA budget: the columns draw 0.8 to 1.0 nA per bit against the 0.5 budgeted for the array, with each column's VSSA settling between 0.23 and 0.43 V. Source stepping found the operating point of every sample but two at ff_hot_wcs, where ngspice's transient op found it, and no cell was lost. An earlier run, before the last change to the sense amplifier's low inverters, had 5 cells flipped on ff_hot_wcs sample 32 after the transient op; that sample now converges without it.
