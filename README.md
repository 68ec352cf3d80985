# ophel-macro

ophel-macro is a 256-bit single-port 6T SRAM hard macro for IHP SG13G2, built from sg13_lv
devices only. It holds 64 words of 4 bits in 16 rows by 16 columns, with a 4:1 column mux in front
of each of its four sense amplifiers, and serves as the packet-descriptor buffer of a network
switch chip. It runs from 1.08 to 1.32 V over -20 to 85 C with a 200 MHz clock, and its read
access is specified at 2.5 ns at every corner.

The macro reads on a small bitline split because every sense amplifier cancels its own offset at
start-up. An auxiliary differential pair shares the load of the preamplifier's main pair, and a
5-bit rppd ladder sets its gates. A trim voltage there reaches the main input attenuated by
A = sqrt((Ic/I0)(beta34/beta12)), after equation (1) of "A high-resolution CMOS comparator"
(Chong and Smith, 1987), section 2. After reset, a SystemVerilog calibrator searches all four
codes in parallel by successive approximation and then raises READY.

The preamplifier integrates. While SAE is low, PMOS devices hold its drains at VDD. SAE closes
series switches under both tail sources, whose gates stay on VBN, and both pairs discharge the
drains together. A replica of the tail current on a small node raises fire once the drains have
fallen 0.15 to 0.22 V, well inside the main pair's saturation. fire opens PMOS switches between
the drains and a cross-coupled latch and enables the latch's tail, so the latch resolves the
drains' differential while the drains fall on alone.

## Block diagram

```
 A[5:0] CE WE DIN[3:0] SLEEP    CLK                       RST_N           VREF
    |                            |                          |               |
  input_reg x14 <----------------+                    trim_calibrator       |
    |  A[5:2]     | A[1:0]     | CE WE SLEEP CAL      (SystemVerilog)      |
 predecoder x2   predecoder    v                       | code[19:0], CAL    |
    |               |      clock_gen --SAE_GO--> sae_delay --> SAE          |
 wl_driver x16      |       | PCH_B WLEN WDEN BIAS_EN           |           |
    | WL[15:0]      | SEL[3:0]                       trim_dac x4 <----------+
    v               v                                sa_bias   | TRIMP TRIMN VBN
 array 16 x 16 + precharge x16 --BL BLB--> column_mux x4 + write_driver x4
                                               | DL DLB            |
                                          sense_amp x4 <-----------+
                                               | OUT OUT_B
                                          dout_latch x4 --> DOUT[3:0] --> calibrator
                                                                READY
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | 200 MHz clock; every input is registered at its rising edge |
| RST_N | input | asynchronous reset of the calibrator, active low |
| CE, WE | input | access and write enables |
| A[5:0] | input | A[5:2] selects the row, A[1:0] the column of four |
| DIN[3:0] | input | write data |
| SLEEP | input | ladders and bias off, accesses blocked, trim codes kept |
| DOUT[3:0] | output | read data, held until the next read |
| READY | output | high once calibration is done |
| VREF | input | 1.00 V reference for the trim ladders |
| VDD, VSS | supply | 1.08 to 1.32 V |

Bit b of a word sits in columns 4b to 4b+3, and A[1:0] picks column 4b + A[1:0]. Accesses before
READY are ignored. The first access after SLEEP falls may start in the fourth cycle.

## Operation

Every input is captured at the rising edge of CLK. A read drives DOUT within the access time and
holds it until the next read resolves. A write keeps the wordline up until CLK falls. With
SLEEP high the ladders and the sense-amplifier bias are off and accesses are ignored, while
the trim codes stay in the calibrator; the first access may start in the fourth cycle after
SLEEP falls.

After RST_N rises, the calibrator blocks every wordline and write and fires the sense amplifiers
in every cycle. Precharge and equalize release as in a read, so both inputs float at VDD on the
data lines of the selected column, and the calibrator sets the five bits of all four codes from
the MSB, two cycles a bit. During the search every trial sits half a trim step low, so the residual
after release lies within half a step. READY rises at the 16th rising edge after reset release
(two for the reset synchroniser, four for bias and ladder settling, ten for the bits). The
ladders and bias stay on during calibration even when SLEEP is high.

## Results

The figures below come from these runs, each on a clean clone or worktree of the commit named.
Every bench simulates the drawn sense amplifier's extracted netlist (Magic, capacitance only).
Every other block is a schematic, and the calibrator runs in d_cosim.

- The sign-off run of commit 500fa92 (`signoff run signoff/ophel_macro.toml`, 2026-12-26),
  stopped by hand once macro_read and 57 of the 80 sa_trim samples had finished, because the
  trim range had been found short. Its macro_read at fs_hot had not finished after 25 minutes.
- `signoff sim` runs of the design of commit 4286e00 (commit 500fa92 with the sharper sae_delay
  output stage and the longer ladder step): sa_range and bitcell_snm at five corners, and
  sa_trim at ss_cold (16 samples) and fs_hot (8 of 16 samples finished before the run was stopped
  to free the cores for CI).

| Row | Limit | Figure | Where | Bench and run |
|---|---|---|---|---|
| read_access | 2.5 ns max | 2.08 ns (1.27 ns at tt, 0.90 ns at ff_hot) | ss_cold | macro_read, 500fa92, four corners |
| calibration_cycles | 40 max | 16 cycles | four corners | macro_read, 500fa92 |
| function_corners | 100 % | 100 % of 72 bits a corner | four corners | macro_read, 500fa92 |
| read_power | 500 uW max | 435 uW (calibrator not counted) | tt | macro_read, 500fa92 |
| residual_offset | 4 mV max | 3.08 mV at fs_hot, 2.90 mV at ss_cold, 2.32 mV at tt, 2.08 mV at ff_hot (16 samples each), 2.62 mV over the 11 sf_hot samples that finished; five sf_hot samples stopped with decisions out of order (signoff/pending) | five corners | sa_trim, CI run of 125bce8 |
| resolve_time | 600 ps max | 597.8 ps (sample 5; the 16 from 572.8 ps up); 642 to 710 ps on 500fa92 | ss_cold, 16 samples | sa_trim, 4286e00 |
| trim_range | 30 mV min | 31.6 mV (38.7 mV at fs_hot) | ff_hot | sa_range, 4286e00 |
| read_snm | 120 mV min | 242.8 mV | fs_hot | bitcell_snm, 4286e00 |
| untrimmed_offset_sigma (printed) | none | 6.5 mV at tt to 8.2 mV at ff_hot | four corners | sa_trim, 500fa92 |
| trim_step (stretch) | 2.5 mV max | 2.68 mV (tt) to 3.06 mV (fs_hot); unmet | five corners | sa_range, 4286e00 |
| standby_leakage (stretch) | 0.5 uA max | 3.41 uA (0.72 uA at tt); unmet | ff_hot | macro_read, 500fa92 |
| function_typical | 512 bits | 512 bits | tt | macro_checkerboard, CI run of 125bce8 |
| model_agreement, logic and flow rows | | not built yet | | |

sa_range on 4286e00 prints a code-16 offset of -4.9 mV (ss_cold) to -8.2 mV (ff_hot), against about
-1.3 mV for the schematic, a preamplifier gain of 1.40 (fs_hot) to 2.48 (ss_cold) at the instant
fire rises, and a main-pair saturation margin of 74 mV at ss_cold down to -44 mV at fs_hot, where
the main pair has just left saturation when fire rises. The data-line split at SAE on 500fa92 is
59.9 mV (sf_hot) to 90.3 mV (ss_cold), and macro_read's kickback figure, the largest loss of
the split within 300 ps of SAE, is 0 % at the four corners that finished.

The drawn sense amplifier alone (signoff/sense_amp.toml, extracted) passes DRC, LVS and its own
row: +-8 mV resolves in 325 ps at tt, 575 ps at ss_cold and 262 ps at ff_hot with SAE from a kit
buffer. Its area is 418 um2.

![Sense amplifier layout](doc/sense_amp_layout.png)

## Using it

The project needs these tools on PATH: `signoff` (the project's sign-off), ngspice 45 with
`vlnggen`, Verilator, xschem, KLayout's Python module (in `$PYTHON_EXE`), and the IHP SG13G2
kit under `$PDK_ROOT`. `signoff` is the check
that decides whether the macro is signed off, and only a last line of SIGNOFF PASS from
`signoff run signoff/ophel_macro.toml` means that it is.

The main job builds everything and runs the checkerboard of the whole macro at tt through
signoff:

    make checkerboard

The tests build everything, run the unit tests and the forced-offset calibration runs at tt,
ss_cold and ff_hot:

    make test

`make layout` writes build/gds/sense_amp.gds from layout/sense_amp.py, and `make crossings`
runs each block's shortest bench at the crossings of the specification's ranges outside CI and
writes doc/crossings.rst.

Both set up what they need on a fresh machine (`.ci/setup`: apt packages where missing and a
Python environment in build/venv). `bash .ci/run` is the continuous integration: it sets up,
builds, runs `make test` and `signoff run` on every configuration in signoff/, then prints
signoff/pending and the wall time of each step.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | one schematic and symbol a leaf cell, and the xschemrc |
| spice/ | the hand-written macro top, and the array typed out by `spice/gen_array.py` |
| rtl/ | the calibrator and its d_cosim wrapper |
| layout/ | the KLayout script of the sense amplifier and the script that renders its picture |
| bench/ | ngspice decks, command benches and their measurement code, and the crossing runs |
| signoff/ | the macro's configuration, the locked limits copy, the drawn sense amplifier's own configuration and the pending list |
| tests/ | unit tests of the measurement code, the forced-offset calibration run and the planted faults |
| doc/ | design review, design failure notes, the crossing runs and the layout picture |

`spice/array.spice` and `bench/macro_read_stim.spice` are generated; `make check-generated`
compares them with their generators' output.

## Simulation cost

One ngspice thread a run. The figures are CPU seconds from the sign-off run of commit 500fa92
on the eight cores, unless a line says otherwise.

| Bench | Runs in CI | CPU a run | CPU in all |
|---|---|---|---|
| sa_trim, 16 samples at five corners | 80 | 256 s (tt) to 302 s (ss_cold), 137 to 151 s of it the calibration | about 370 min |
| macro_checkerboard, eight parts of 52 cycles | 8 | about 20 min (earlier CI runs) | about 160 min |
| macro_read, 54 cycles | 5 | 16 to 20 min wall beside other runs; fs_hot did not finish within 25 minutes there | about 95 min |
| sa_range, five corners, and fault_trim_reversed | 10 | 110 to 125 s (`signoff sim`) | about 20 min |
| make test: unit tests and three forced-offset calibrations | 3 | about 150 s | about 8 min |
| bitcell_snm, bitcell_mismatch, signoff/sense_amp.toml | 90 | seconds | about 3 min |

That is about 650 CPU minutes. The CI run of commit 125bce8 took 5,554 s (92.6 minutes) on
eight cores, over the 60 minutes aimed at. sa_trim holds it there: every sample runs a real calibration of four
amplifiers through the calibrator, which fires SAE in every 5 ns cycle with the four ladders
(660 of about 1,200 transistors) in the circuit, so it costs about 8 s of CPU a cycle, and the
trip runs then cost about 4 s a pulse. macro_read slowed from 12 to 15 minutes to 16 to 20
with the extracted sense amplifier (161 capacitors each), and its limit is now 45 minutes.

The macro with its bench drivers and loads holds about 4,500 elements and 12,744 circuit
equations. ngspice's KLU solver cut the macro's matrix factor time to a third and ran a
sense-path calibration 16 % faster, but it stopped macro_read at ff_hot with a timestep too
small, so the benches keep the default solver. Eight copies of a macro run side by side on the
eight cores run at nearly the speed of one; more simulations than cores is what slows them.

The schematics were first typed out by scratch scripts, which are not kept, and are edited in
xschem from here on.
