ophel-macro datasheet
=====================

ophel-macro is a 256-bit single-port 6T SRAM hard macro for IHP SG13G2, built from sg13_lv
devices. It holds 64 words of 4 bits in 16 rows by 16 columns, with a 4:1 column mux in front of
each of its four sense amplifiers. It runs from 1.08 to 1.32 V over -20 to 85 C with a 200 MHz
clock. Every sense amplifier cancels its own offset at start-up, through an auxiliary input pair
set by a 5-bit rppd trim ladder, so the macro reads on a bitline split of 57 to 84 mV.

Unless a line says otherwise, every figure below comes from the CI run of commit d85e61a
(``bash .ci/run`` on a clean clone, 2026-12-27). The sense amplifier in those
runs is the drawn block's extracted netlist (Magic, capacitance only), every other block is a
schematic with estimated wire loads, and the calibrator runs as RTL in d_cosim. Figures marked
model come from the macro model in Icarus, and figures marked estimate from a method that the
line names.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - 200 MHz clock; every input is registered at its rising edge
   * - RST_N
     - input
     - asynchronous reset of the calibrator, active low
   * - CE, WE
     - input
     - access and write enables
   * - A[5:0]
     - input
     - A[5:2] selects the row, A[1:0] the column of four
   * - DIN[3:0]
     - input
     - write data
   * - SLEEP
     - input
     - ladders and bias off, accesses blocked, trim codes kept
   * - DOUT[3:0]
     - output
     - read data, held until the next read resolves
   * - READY
     - output
     - high once calibration is done
   * - VREF
     - input
     - 1.00 V reference for the trim ladders, within 2 %
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

Bit b of a word sits in columns 4b to 4b+3, and A[1:0] picks column 4b + A[1:0].

Operation
---------

A read registers CE, WE and A at the rising edge of CLK and drives DOUT within the access time.
DOUT then holds until the next read. A write keeps its wordline up until CLK falls. Accesses
before READY are ignored.

After RST_N rises the calibrator fires the sense amplifiers in every cycle with both inputs
floating at VDD and sets the five bits of all four codes by successive approximation, two cycles a
bit. READY rises at the 16th rising edge after reset release, 80 ns at 200 MHz, at every corner.
The codes are found once and held until RST_N falls again. The calibrator then stops its own clock
with a latch-and-AND gate until RST_N falls again.

With SLEEP high the ladders and the sense-amplifier bias are off and accesses are ignored, while
the codes stay in the calibrator. The first access after SLEEP falls may start once four whole
cycles have passed. Reset may be released with SLEEP high, since the calibration keeps the bias
on.

Timing
------

Read access runs from CLK at 50 % at the pin to DOUT within 10 % of its new rail, into a kit
flip-flop and 10 fF, the worse of a rising and a falling bit. macro_read measures it on the
whole macro after its own calibration. The model bench measures it on a three-cycle read of the
whole macro at forced codes and runs the model on the same read. The steps are the model's
parameters, taken from block runs of the model bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Access, macro_read (ns)
     - Access, model bench transistors (ns)
     - Access, model (ns)
     - Model error (%)
     - CLK to wordline (ps)
     - Wordline to SAE (ps)
     - Split at SAE, smallest (mV)
     - DOUT rise, fall (ps)
   * - tt, 1.2 V, 27 C
     - 1.184
     - 1.187
     - 1.185
     - 0.15
     - 573
     - 206
     - 70.9
     - 162, 216
   * - ss, 1.08 V, -20 C
     - 1.933
     - 1.929
     - 1.946
     - 0.89
     - 950
     - 343
     - 83.9
     - 253, 341
   * - ff, 1.32 V, 85 C
     - 0.844
     - 0.843
     - 0.848
     - 0.57
     - 407
     - 148
     - 57.1
     - 118, 157
   * - sf, 1.08 V, 85 C
     - 1.511
     - 1.509
     - 1.512
     - 0.20
     - 724
     - 263
     - 57.0
     - 208, 277
   * - fs, 1.08 V, 85 C
     - 1.518
     - 1.511
     - 1.519
     - 0.57
     - 742
     - 257
     - 64.0
     - 207, 276

The split is the smallest data-line split at SAE over macro_read's reads, and DOUT rise and fall
run from the winning sense-amplifier output at 50 % to DOUT within 10 % of its rail.

.. image:: access_time.png

The plots are drawn by ``doc/plots.py`` (``make plots``) from the same run.

Power
-----

.. list-table::
   :header-rows: 1

   * - Item
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_hot
   * - Continuous reads at 200 MHz, DOUT toggling, VDD and VREF (uW)
     - 430.3
     - 339.6
     - 555.2
     - 350.0
     - 359.5
   * - Standby, SLEEP high and CLK stopped low (uA)
     - 0.66
     - 0.88
     - 3.35
     - 1.07
     - 1.38

The calibrator draws no supply current in d_cosim, so its power comes from the routed calibrator
(``make flow``, OpenROAD at the typical Liberty) with the activity of the logic bench in
continuous reads after READY: 15.7 uW, so the macro draws 446.0 uW in continuous reads at tt
against the specification's 500 uW. The latch of the clock gate makes 8.7 uW of the 15.7, of
which OpenSTA adds 5.66 uW by counting two of the Liberty's internal-power groups. The clock net
into the calibrator, about 17 fF, is charged by the chip's clock driver and is not counted. Read
power is specified at tt; at ff_hot it is 555.2 uW before the calibrator.

Standby is averaged over three periods from one period after SLEEP is registered, while the
ladders still carry part of their charge, so it reads above the leakage alone. It misses the
0.5 uA stretch target at ff_hot.

Wake-up and calibration
-----------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
   * - Reset release to READY
     - 16 rising edges at every corner (macro_read), 80 ns at 200 MHz
   * - SLEEP falling to the first access
     - four whole cycles: the first access is registered at the fifth rising edge after SLEEP
       falls, 20 to 25 ns at 200 MHz (macro_read reads there at every corner)
   * - Calibrator clock after READY
     - stopped by its clock gate; no register is clocked (logic bench)

Trim and offset
---------------

The trip point of an amplifier is the differential input at which its decision flips. The trim
range is the smaller of the trip point at code 0 and minus the trip point at code 31, and the step
is taken between codes 15 and 16, both from sa_range on the extracted amplifier without mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim range (mV)
     - Trim step (mV)
     - Offset at code 16 (mV)
     - Untrimmed sigma, 64 amplifiers (mV)
     - Noise, estimate (uV)
   * - tt
     - 36.45
     - 2.78
     - -4.50
     - 8.98
     - 1090
   * - ss_cold
     - 38.41
     - 2.92
     - -3.50
     - 7.77
     - 875
   * - ff_hot
     - 35.54
     - 2.69
     - -5.69
     - 11.61
     - 1371
   * - sf_hot
     - 39.63
     - 2.89
     - -4.42
     - 9.77
     - 1234
   * - fs_hot
     - 41.53
     - 3.04
     - -4.64
     - 9.76
     - 1207

The untrimmed sigma is over the four amplifiers of each of the 16 mismatch samples of sa_trim.
The trim step misses its 2.5 mV stretch target at every corner.

The noise is the input-referred noise of one decision, an estimate: ngspice's devices are silent in
transient and it has no periodic noise analysis, so sa_noise runs .noise on the preamplifier held
halfway through its integration, integrates the density over the window from SAE to the latch's
start (sinc squared, 73 to 188 ps), and adds the kT/C that the drains and the two 35 fF data
lines keep when they are released. In the CI run of commit e69e760 the PMOS switches of the trim
ladder's trees made 57 % of the preamplifier's noise power at 100 MHz at tt.

Residual offset and resolve time over the mismatch run, calibrated through the calibrator itself
(sa_trim, 16 samples of four amplifiers a corner; the residual is the largest of a sample's
amplifiers, at VDD and at the read common mode):

.. list-table::
   :header-rows: 1

   * - Corner
     - Residual, worst (mV)
     - Residual, mean (mV)
     - Residual, sigma (mV)
   * - tt
     - 2.20
     - 1.49
     - 0.33
   * - ss_cold
     - 2.61
     - 1.42
     - 0.65
   * - ff_hot
     - 2.53
     - 1.50
     - 0.42
   * - sf_hot
     - 2.61
     - 1.58
     - 0.49
   * - fs_hot
     - 2.32
     - 1.65
     - 0.46

These residuals hold at the temperature and supply of the calibration. When either moves
afterwards, each amplifier's offset moves with it, and a new calibration takes a pulse on RST_N.

A calibrated amplifier resolves +-8 mV to full swing, into dout_latch, within 504.2 ps of SAE
(sample 6) at ss_cold, against the specification's 600 ps. The 16 samples there have a mean of
497.8 ps and a sigma of 4.8 ps, so the mean plus three sigma lies at 512 ps. The first read after
one idle cycle, as after READY, and after four cycles with CE low takes at most 506.3 ps. Between
decisions the latch's common source sits at VDD, so a decision does not depend on the cycles
before it. At tt the worst is 284.9 ps and at ff_hot 200.6 ps.

.. image:: residual_offset.png

The model calibrates with the trip points of its corner and with Gaussian noise of the estimate
above on every decision. Over 1,000 amplifiers a corner, drawn from the mean and sigma of the
sa_trim amplifiers (``make yield``, model), 99.2 % (ff_hot) to 100 % (tt, ss_cold) end within
4 mV and the worst ends at 5.03 mV (fs_hot). None of those beyond 4 mV sits at code 0 or 31, so
the noise sets them. Codes 0 and 31 reach 3.29 sigma from the mean offset at ff_hot and 4.28 to
5.15 sigma elsewhere (Yield by the model).

.. image:: trim_transfer.png

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
     - How it was obtained
   * - Sense amplifier, four of 428.4
     - 1,714
     - drawn; ``signoff run signoff/sense_amp.toml``
   * - Calibrator
     - 3,063
     - standard-cell area of the routed calibrator (``make flow``)
   * - Array, 256 cells
     - 2,000
     - estimate: about 8 um2 a cell drawn to logic rules with its 0.9 um access and 0.6 um
       pull-up lengths; not drawn
   * - Periphery, 1,024 MOS devices
     - 12,200
     - estimate: 11.9 um2 a device, the density of the drawn sense amplifier
   * - Trim ladders and bias resistor and capacitor
     - 2,300
     - estimate: 232 rppd segments of 2 um by 1.88 um with their spacing, sa_bias's 0.5 um by
       160 um rppd and 8 um by 8 um MIM capacitor
   * - Total
     - about 21,300
     - before the wiring between blocks

.. image:: sense_amp_layout.png

Model
-----

``model/ophel_macro.sv`` is a timed real-number SystemVerilog model for chip simulation. It is
compiled with ``rtl/trim_calibrator.sv``, the calibrator's own RTL, which searches the modelled
decisions as it does in silicon, and it reads the parameter table of one corner from
``model/tables`` at time zero. It has the macro's pins, with VREF as a real input and VDD and VSS
under ``USE_POWER_PINS``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - TABLE
     - model/tables/tt.txt
     - parameter table of one corner
   * - OFFSET0_MV to OFFSET3_MV
     - 0.0
     - each amplifier's own offset at the reset code, on top of the corner's systematic offset
   * - NOISY
     - 1
     - Gaussian input noise of the table's sigma on every decision
   * - NOISE_SEED
     - 1
     - seed of that noise
   * - WAKE_CYCLES
     - 4
     - whole cycles with the bias on before an access

A read takes t_clk_wl + t_wl_sae + t_sense + t_dout, where the split at SAE is the cell current
over the data-line capacitance times t_wl_sae, and t_sense grows with the logarithm of 100 mV
over the split less the amplifier's residual offset. An amplifier's trip point follows a straight
line through the trip points measured at codes 0, 16 and 31, scaled by VREF, and sits half a step
lower during calibration. The model holds DOUT unknown for an access before the bias has been on
for four whole cycles and for any decision while VREF lies outside 1.00 V +-2 %, and reports
both with $error; a word never written reads unknown. ``power_uw`` holds the read or the standby power
of the state the macro is in.
