Crossings
=========

The locked corners pair slow devices with cold and fast devices with heat. We also run each
block's shortest bench once at the crossings of the specification's ranges below, outside CI and
outside sign-off, with the limits of the locked rows. ``make crossings`` runs them through
``signoff sim`` with bench/crossings.toml, at most 8 simulations at a time, and writes this
note. Every bench simulates the extracted netlist of the drawn sense_amp; the other blocks are
schematics.

The runs below were made on commit 6f1c755, the first started 2026-12-26 14:11.

Corners
-------

============  =======  =======  ===============  =============  ========
Crossing      Devices  VDD (V)  Temperature (C)  res, cap, hbt  VREF (V)
============  =======  =======  ===============  =============  ========
ss_hot_low    ss       1.08     85               wcs            0.98
ff_hot_low    ff       1.08     85               bcs            1.02
ff_cold_high  ff       1.32     -20              bcs            1.02
ss_cold_bcs   ss       1.08     -20              bcs            0.98
ff_hot_wcs    ff       1.32     85               wcs            1.02
============  =======  =======  ===============  =============  ========

Figures
-------

A figure alone means that signoff judged the row met at that crossing. "stopped" means
that the run ended without the figure, "not run" that the bench was not started, and
"not valid" that the bench's own figures show it did not measure the block (see below).

===========  ==================  ============  ==========  ==========  ============  ===========  ==========
Bench        Row                 Limit         ss_hot_low  ff_hot_low  ff_cold_high  ss_cold_bcs  ff_hot_wcs
===========  ==================  ============  ==========  ==========  ============  ===========  ==========
bitcell_snm  read_snm            >= 120 mV     283.36      232.85      300.67        283.95       269.36
sa_range     trim_range          >= 30 mV      39.33       41.73       34.42         41.01        33.6
macro_read   read_access         <= 2.5 ns     2.0218      1.2292      0.81129       1.9849       0.88738
macro_read   function_corners    >= 100 %      100         100         100           100          100
macro_read   calibration_cycles  <= 40 cycles  16          16          16            16           16
===========  ==================  ============  ==========  ==========  ============  ===========  ==========

The benches also print figures that no row judges here:

==========  ================  ==========  ==========  ============  ===========  ==========
Bench       Figure            ss_hot_low  ff_hot_low  ff_cold_high  ss_cold_bcs  ff_hot_wcs
==========  ================  ==========  ==========  ============  ===========  ==========
sa_range    trim_step_mv      2.849       2.896       2.672         3.146        2.431
sa_range    preamp_gain       1.953       1.485       2.018         2.609        1.505
sa_range    main_margin_mv    28.7        -15.56      46.2          30.88        36.53
sa_range    aux_margin_mv     153.5       86.88       400           150.4        388.3
sa_range    tail_current_pct  140.5       140.2       122.4         147          127.8
sa_range    offset_code16_mv  -3.451      -3.767      -3.578        -3.133       -4.084
macro_read  sae_split_mv      65.516      54.225      73.463        92.444       51.37
macro_read  sae_kickback_pct  0           0           0             0            0
macro_read  read_power_uw     346.56      387.43      554.9         359.26       550.94
macro_read  standby_ua        1.0273      3.1432      0.61168       0.70325      3.5486
==========  ================  ==========  ==========  ============  ===========  ==========

Stops and misses
----------------

Every run that was started printed all its figures, and signoff judged every row met.

Run times
---------

Each run is one ``signoff sim`` on one ngspice thread. CPU time counts signoff, ngspice and
the post script.

===========  ============  =======  ================  ====  ========  =======
Bench        Crossing      Commit   Started           Exit  Wall (s)  CPU (s)
===========  ============  =======  ================  ====  ========  =======
bitcell_snm  ff_cold_high  6f1c755  2026-12-26 14:11  0     1         1
bitcell_snm  ff_hot_low    6f1c755  2026-12-26 14:11  0     2         1
bitcell_snm  ff_hot_wcs    6f1c755  2026-12-26 14:11  0     1         1
bitcell_snm  ss_cold_bcs   6f1c755  2026-12-26 14:11  0     1         1
bitcell_snm  ss_hot_low    6f1c755  2026-12-26 14:11  0     1         1
macro_read   ff_cold_high  6f1c755  2026-12-26 14:11  0     974       974
macro_read   ff_hot_low    6f1c755  2026-12-26 14:11  0     860       859
macro_read   ff_hot_wcs    6f1c755  2026-12-26 14:11  0     936       936
macro_read   ss_cold_bcs   6f1c755  2026-12-26 14:11  0     975       976
macro_read   ss_hot_low    6f1c755  2026-12-26 14:11  0     898       898
sa_range     ff_cold_high  6f1c755  2026-12-26 14:11  0     84        84
sa_range     ff_hot_low    6f1c755  2026-12-26 14:11  0     72        72
sa_range     ff_hot_wcs    6f1c755  2026-12-26 14:13  0     76        76
sa_range     ss_cold_bcs   6f1c755  2026-12-26 14:13  0     66        66
sa_range     ss_hot_low    6f1c755  2026-12-26 14:11  0     75        75
===========  ============  =======  ================  ====  ========  =======
