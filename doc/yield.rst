Yield by the model
==================

We calibrated 1,000 amplifiers a corner with the macro model and its committed parameter
tables (``make yield``). The untrimmed offsets are drawn from a normal distribution with the
mean and sigma of the sa_trim amplifiers of the CI run of commit e69e760, and every decision of the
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
     - -1.71
     - 7.51
     - 966
     - 36.7
     - 5.12
     - 99.9
     - 1, 0
     - 4.08
   * - ss_cold
     - 64
     - -1.26
     - 6.73
     - 791
     - 38.9
     - 6.03
     - 100.0
     - 0, 0
     - 3.36
   * - ff_hot
     - 64
     - -2.08
     - 10.38
     - 1190
     - 35.4
     - 3.61
     - 99.8
     - 2, 0
     - 4.09
   * - sf_hot
     - 64
     - -1.74
     - 8.28
     - 1089
     - 39.5
     - 5.00
     - 99.8
     - 2, 0
     - 4.10
   * - fs_hot
     - 64
     - -1.70
     - 8.35
     - 1056
     - 41.6
     - 5.22
     - 100.0
     - 0, 0
     - 3.68
