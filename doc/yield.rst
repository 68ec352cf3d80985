Yield by the model
==================

We calibrated 1,000 amplifiers a corner with the macro model and its committed parameter
tables (``make yield``). The untrimmed offsets are drawn from a normal distribution with the
mean and sigma of the sa_trim amplifiers of the CI run of commit d85e61a, and every decision of the
calibration carries the table's Gaussian input noise. The reach in sigmas is the distance
from the mean offset to the nearer of the two untrimmed offsets that codes 0 and 31 cancel,
over the sigma, and an amplifier beyond 4 mV counts as saturated where its code is 0 or 31.
These figures come from the model.

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplifiers measured
     - Mean (mV)
     - Sigma (mV)
     - Noise (uV)
     - Trim range (mV)
     - Reach in sigmas
     - Within 4 mV (%)
     - Beyond, of them saturated
     - Worst residual (mV)
   * - tt
     - 64
     - -2.53
     - 8.98
     - 1090
     - 36.5
     - 4.28
     - 100.0
     - 0, 0
     - 3.82
   * - ss_cold
     - 64
     - -1.90
     - 7.77
     - 875
     - 38.4
     - 5.15
     - 100.0
     - 0, 0
     - 3.52
   * - ff_hot
     - 64
     - -3.01
     - 11.61
     - 1371
     - 35.5
     - 3.29
     - 99.2
     - 8, 0
     - 4.80
   * - sf_hot
     - 64
     - -2.28
     - 9.77
     - 1234
     - 39.6
     - 4.28
     - 99.4
     - 6, 0
     - 4.49
   * - fs_hot
     - 64
     - -2.43
     - 9.76
     - 1207
     - 41.5
     - 4.48
     - 99.8
     - 2, 0
     - 5.03
