Crossings
=========

The locked corners pair slow devices with cold and fast devices with heat. We also run each
block's shortest bench once at the crossings of the specification's ranges below, outside CI and
outside sign-off, with the limits of the locked rows. ``make crossings`` runs them through
``signoff sim`` with bench/crossings.toml, at most 2 simulations at a time, and writes this
note. Every figure comes from the schematic, as no layout is extracted yet.

The runs below were made on commits 6f512e7, 88d9419, the first started 2026-12-26 01:18.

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

===========  ==================  ============  =================  =================  =================  =================  =================
Bench        Row                 Limit         ss_hot_low         ff_hot_low         ff_cold_high       ss_cold_bcs        ff_hot_wcs
===========  ==================  ============  =================  =================  =================  =================  =================
bitcell_snm  read_snm            >= 120 mV     283.36             232.85             300.67             283.95             269.36
sa_range     trim_range          >= 30 mV      39.32 (not valid)  43.77 (not valid)  37.79 (not valid)  37.32 (not valid)  39.08 (not valid)
macro_read   read_access         <= 2.5 ns     2.0108             1.2121             0.80296            1.9624             0.88053
macro_read   function_corners    >= 100 %      100                100                100                100                100
macro_read   calibration_cycles  <= 40 cycles  16                 16                 16                 16                 16
===========  ==================  ============  =================  =================  =================  =================  =================

The benches also print figures that no row judges here:

==========  ================  ==========  ==========  ============  ===========  ==========
Bench       Figure            ss_hot_low  ff_hot_low  ff_cold_high  ss_cold_bcs  ff_hot_wcs
==========  ================  ==========  ==========  ============  ===========  ==========
sa_range    trim_step_mv      -0.1818     0           -0.5581       -0.2336      -0.6471
sa_range    attenuation       -0.03746    0           -0.1058       -0.04616     -0.1278
sa_range    offset_code16_mv  -1.348      -1.465      -1.348        -1.348       -1.348
sa_range    drain_margin_mv   -786.9      -883.3      -1055         -719.6       -1123
sa_range    aux_tail_vds_mv   0.0001368   0.002511    0.001485      5.26e-05     0.00455
macro_read  sae_split_mv      43.126      32.137      48.984        60.442       34.861
macro_read  sae_kickback_pct  0           0           0             0            0
macro_read  read_power_uw     308.75      357.12      502.45        312.12       516.77
macro_read  standby_ua        0.99852     3.1734      0.64068       0.66641      3.5733
==========  ================  ==========  ==========  ============  ===========  ==========

Stops and misses
----------------

Every run that was started printed all its figures, and signoff judged every row met.

- **sa_range**: signoff judged trim_range met at every crossing, but on this commit the bench
  does not fit the integrating preamplifier. It prints an attenuation of -0.128 to 0, a drain
  margin of -0.72 to -1.12 V and a code-16 offset of -1.348 mV at four of the five crossings,
  and a run at tt with signoff/ophel_macro.toml prints the same kind of figures (attenuation
  -0.079, drain margin -0.92 V). The trim_range figures are therefore not measurements of the
  sense path. The bench is being rewritten.

Run times
---------

Each run is one ``signoff sim`` on one ngspice thread. CPU time counts signoff, ngspice and
the post script.

===========  ============  =======  ================  ====  ========  =======
Bench        Crossing      Commit   Started           Exit  Wall (s)  CPU (s)
===========  ============  =======  ================  ====  ========  =======
bitcell_snm  ff_cold_high  88d9419  2026-12-26 02:00  0     1         1
bitcell_snm  ff_hot_low    88d9419  2026-12-26 02:00  0     1         1
bitcell_snm  ff_hot_wcs    88d9419  2026-12-26 02:00  0     1         1
bitcell_snm  ss_cold_bcs   88d9419  2026-12-26 02:00  0     1         1
bitcell_snm  ss_hot_low    88d9419  2026-12-26 02:00  0     1         1
macro_read   ff_cold_high  88d9419  2026-12-26 01:36  0     1192      1192
macro_read   ff_hot_low    88d9419  2026-12-26 01:18  0     1063      1064
macro_read   ff_hot_wcs    88d9419  2026-12-26 01:55  0     1181      1183
macro_read   ss_cold_bcs   88d9419  2026-12-26 01:36  0     1400      1401
macro_read   ss_hot_low    88d9419  2026-12-26 01:18  0     1106      1107
sa_range     ff_cold_high  6f512e7  2026-12-26 02:18  0     78        78
sa_range     ff_hot_low    6f512e7  2026-12-26 02:17  0     68        68
sa_range     ff_hot_wcs    6f512e7  2026-12-26 02:20  0     69        70
sa_range     ss_cold_bcs   6f512e7  2026-12-26 02:18  0     85        85
sa_range     ss_hot_low    6f512e7  2026-12-26 02:17  0     71        71
===========  ============  =======  ================  ====  ========  =======
