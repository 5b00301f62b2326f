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

The snm, write and read benches ran with 40 samples at each crossing, on the schematic, as ``signoff sim crossings/rionblsram.toml snm write read --corner ss_cold_bcs,sf_cold_bcs,ff_hot_wcs,ff_hot_low -j 6 --out build/signoff/crossings``, on the circuits of the commit "Write path: 2 um drivers and 0.5 um pass gates, ...". Every row was met.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst of 160 (or 320)
     - Where
   * - Undershoot (mV)
     - -300 to -80
     - -235.45 to -145.12
     - ff_hot_wcs 1.32 V (deepest), ss_cold_bcs 1.0 V (shallowest)
   * - Write time, 1.0 V (ns)
     - 1.3
     - 0.132
     - ss_cold_bcs
   * - Write time with the assist off, 1.0 V (ns)
     - printed only
     - 0.127
     - ss_cold_bcs
   * - Read access, 1.0 V (ns)
     - 3.5
     - 1.855
     - ss_cold_bcs
   * - Read SNM, 1.0 V (mV)
     - 80
     - 134.4
     - ff_hot_wcs
   * - Unselected-cell dip, 1.32 V (mV)
     - 250
     - 14.6
     - ff_hot_wcs
   * - Unselected cells flipped, 1.32 V
     - 0
     - 0
     -
   * - Write failures, 0.9 V (stretch)
     - 0
     - 0
     -

Budgets of the plan that the same run shows unmet, though no row binds them:

- The release lead (pass-gate gates at 0.3 V to BIT_EN at 90 %) is negative at ss_cold_bcs, -0.80 ps on the worst sample at 1.0 V and -11.7 ps at 0.9 V. At sf_cold_bcs it stays positive (9.95 ps at 1.0 V).
- The VDDP droop reaches 34.5 mV at ff_hot_low 1.0 V and 48.5 mV at 1.32 V, against 30 mV budgeted at ss 1.0 V -40 C. At ss_cold_bcs 1.0 V it is 27.9 mV.

Not run
-------

The leakage bench was not run at the two hot crossings (ff_hot_wcs and ff_hot_low), since the time left before the whole sign-off did not allow its 80 runs. It stays listed in ``signoff/pending``. The macro bench, which is not a shortest bench, was not run at the crossings.
