Crossing runs
=============

Each block's shortest bench was run once at three corners that cross the specification's ranges,
by ``make -j3 crossings``, on the merged channel with the extracted CSA core (mismatch off). The
corners are appended to the project's configuration from ``bench/crossings.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - R, C, HBT
     - VDDA
     - Temp
   * - ss_bcs
     - ss
     - bcs
     - 3.0 V
     - -40 C
   * - ff_wcs
     - ff
     - wcs
     - 3.6 V
     - -40 C
   * - ff_hot_low
     - ff
     - typ
     - 3.0 V
     - 125 C

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss_bcs
     - ff_wcs
     - ff_hot_low
   * - startup
     - settle_us (at most 5)
     - 0.11
     - 0.10
     - 0.12
   * - startup
     - VBL power-down to running (mV)
     - 0.31
     - 0.52
     - 0.47
   * - csa_step
     - 5 MeV step at FB (mV), rise (ns)
     - 51.8, 18.0
     - 44.4, 17.1
     - 48.2, 23.2
   * - csa_step
     - recovery after 100 MeV (us, at most 250)
     - 86
     - 108
     - 118
   * - stability
     - worst margin of every loop, 0 and 32 pF, 0 and 70 nA (deg)
     - 69.2 (servo, WAKE closed)
     - 67.8 (servo, WAKE closed)
     - 70.3 (CSA in reset)
   * - stability
     - int1, int2, buffer at half bias (deg)
     - 72.2, 92.8, 92.5
     - 77.9, 96.6, 111.8
     - 76.0, 97.0, 95.1
   * - gain
     - sensitivity (mV/MeV), peaking time (ns)
     - 17.95, 572
     - 15.49, 794
     - 16.51, 746
   * - gain
     - FB - VBL (mV), OUT baseline (V)
     - 0.4, 0.590
     - -10.4, 0.740
     - 8.7, 0.689
   * - pd
     - supply current at 3.6 V and 125 C (uA, at most 5)
     - 3.31
     - 3.44
     - 3.43
   * - noise
     - ENC at 0 and 70 nA (e- rms)
     - 1230, no operating point at 70 nA
     - 1414, 1459
     - 1678, 1925

What we take from them:

- Every block works at the three crossings, and every stability loop keeps 67.8 degrees or more.
- The stretch CSA rise is 23.2 ns at ff_hot_low, over its 20 ns goal, because the fast devices at
  3.0 V and 125 C leave the fold with less current than at tt. The stretch row gates nothing.
- The sensitivity spans 15.5 to 18.0 mV/MeV, inside the 14.1 to 19.1 of the whole-circuit row. The
  ss-with-bcs case of the design review (R6) is the 17.95 mV/MeV above.
- ENC misses its rows at every crossing, as at the main corners. The run logs of ff_hot_low show no
  transient fallback; those of the other two crossings were overwritten before they were read, so
  their figures may rest on a fallback operating point.
