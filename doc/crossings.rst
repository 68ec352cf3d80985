Crossings
=========

The locked corners pair slow devices with cold and fast devices with heat. We also run each
block's shortest bench once at the crossings of the specification's ranges below, outside CI and
outside sign-off, with the limits of the locked rows. ``make crossings`` runs them through
``signoff sim`` with bench/crossings.toml, at most 5 simulations at a time, and writes this
note. Every bench simulates the extracted netlist of the drawn sense_amp; the other blocks are
schematics.

The runs below were made on commit 771dc54, the first started 2026-12-26 08:35.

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
sa_range     trim_range          >= 30 mV      39.79       42.19       34.44         40.3         34.27
macro_read   read_access         <= 2.5 ns     2.0215      1.2292      0.81126       1.9855       0.8873
macro_read   function_corners    >= 100 %      100         100         100           100          100
macro_read   calibration_cycles  <= 40 cycles  16          16          16            16           16
===========  ==================  ============  ==========  ==========  ============  ===========  ==========

The benches also print figures that no row judges here:

==========  ================  ==========  ==========  ============  ===========  ==========
Bench       Figure            ss_hot_low  ff_hot_low  ff_cold_high  ss_cold_bcs  ff_hot_wcs
==========  ================  ==========  ==========  ============  ===========  ==========
sa_range    trim_step_mv      2.851       3.041       2.58          3.15         2.525
sa_range    preamp_gain       1.926       1.48        2.005         2.55         1.499
sa_range    main_margin_mv    29.92       -15.31      39.82         33.96        36.93
sa_range    aux_margin_mv     247         187.3       499.5         255.3        487.3
sa_range    tail_current_pct  140.4       139.8       122.4         146.8        127.3
sa_range    offset_code16_mv  -3.232      -3.624      -3.388        -2.891       -3.992
macro_read  sae_split_mv      65.517      54.223      73.466        92.438       51.378
macro_read  sae_kickback_pct  0           0           0             0            0
macro_read  read_power_uw     346.47      387.39      554.89        359.35       550.95
macro_read  standby_ua        1.062       3.1971      0.63554       0.73654      3.6069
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
bitcell_snm  ff_cold_high  771dc54  2026-12-26 08:59  0     1         1
bitcell_snm  ff_hot_low    771dc54  2026-12-26 08:59  0     1         1
bitcell_snm  ff_hot_wcs    771dc54  2026-12-26 08:59  0     1         1
bitcell_snm  ss_cold_bcs   771dc54  2026-12-26 08:59  0     1         1
bitcell_snm  ss_hot_low    771dc54  2026-12-26 08:59  0     1         1
macro_read   ff_cold_high  771dc54  2026-12-26 08:35  0     1556      1389
macro_read   ff_hot_low    771dc54  2026-12-26 08:35  0     1428      1225
macro_read   ff_hot_wcs    771dc54  2026-12-26 08:35  0     1828      1632
macro_read   ss_cold_bcs   771dc54  2026-12-26 08:35  0     1546      1356
macro_read   ss_hot_low    771dc54  2026-12-26 08:35  0     1564      1359
sa_range     ff_cold_high  771dc54  2026-12-26 09:01  0     161       162
sa_range     ff_hot_low    771dc54  2026-12-26 09:01  0     138       138
sa_range     ff_hot_wcs    771dc54  2026-12-26 09:01  0     152       152
sa_range     ss_cold_bcs   771dc54  2026-12-26 09:01  0     149       150
sa_range     ss_hot_low    771dc54  2026-12-26 08:59  0     130       131
===========  ============  =======  ================  ====  ========  =======
