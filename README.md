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
codes in parallel by successive approximation, raises READY and stops its own clock.

For chip simulation the macro comes with a timed real-number SystemVerilog model,
model/ophel_macro.sv, which runs the calibrator's own RTL on modelled decisions, with an offset
for each amplifier and a parameter table for each corner made by CI's block runs. The datasheet
is doc/datasheet.rst.

The ladder is segmented to keep it small. TRIMP takes one of eight coarse taps, 8u apart, through
a PMOS tree on C4 C3 C2, and TRIMN one of eight fine taps, u apart, through a tree on C1 C0 and
CAL, so TRIMP - TRIMN = (2k - 31)u with 41 transistors a ladder (u is 2.82 mV at tt). During
calibration CAL lowers it by u, half a code step. The common mode of the two gates moves with the
code, 857 to 946 mV at tt.

The preamplifier integrates. While SAE is low, PMOS devices hold its drains at VDD. SAE closes
series switches under both tail sources, whose gates stay on VBN, and both pairs discharge the
drains together. A replica of the tail current on a small node, through two inverters, pulls
sharp2 low once the drains have fallen 0.2 to 0.25 V, inside the main pair's saturation. sharp2
is the common source of the latch's NMOS cross pair and the gate of the tails' stop switches, so
the latch starts as the integration stops. One inverter later, fire opens the PMOS switches
between the drains and the latch. Between decisions sharp2 sits at VDD, so the latch draws no
current and every decision starts from the same state, whatever cycles went before.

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
READY are ignored.

## Operation

Every input is captured at the rising edge of CLK. A read drives DOUT within the access time and
holds it until the next read resolves. A write keeps the wordline up until CLK falls. With
SLEEP high the ladders and the sense-amplifier bias are off and accesses are ignored, while
the trim codes stay in the calibrator. The first access after SLEEP falls may start once four
whole cycles have passed, at the fifth rising edge.

After RST_N rises, the calibrator blocks every wordline and write and fires the sense amplifiers in
every cycle. Precharge and equalize release as in a read, so both inputs float at VDD on the data
lines of the selected column, and the calibrator sets the five bits of all four codes from the MSB,
two cycles a bit. During the search every trial sits half a trim step low, so the residual after
release lies within half a step. READY rises at the 16th rising edge after reset release (two for
the reset synchroniser, four for bias and ladder settling, ten for the bits). The codes are found
once and held until RST_N falls again, so the residual offset holds at the temperature and supply
of the calibration, and a new calibration after either has moved takes a pulse on RST_N. The
ladders and bias stay on during calibration even when SLEEP is high. Once READY is high a
latch-and-AND gate in the RTL stops the calibrator's clock, and RST_N falling opens it again,
because its 31 flip-flops clocked in every read would take most of the read-power budget. The
calibrator takes its decisions through an AND with CAL, so DOUT toggling in reads stops at its
input.

## Results

Every figure below comes from the CI run of commit d85e61a (`bash .ci/run` on a clean clone with an empty HOME, 2026-12-27, SIGNOFF PASS for signoff/ophel_macro.toml and for signoff/sense_amp.toml), unless a line names another run. Every bench simulates the
drawn sense amplifier's extracted netlist (Magic, capacitance only); every other block is a
schematic, and the calibrator runs in d_cosim. Figures named model come from the macro model in
Icarus, and the noise is an estimate.

| Row | Limit | Figure | Where | Bench |
|---|---|---|---|---|
| read_access | 2.5 ns max | 1.93 ns (1.18 ns at tt, 0.84 ns at ff_hot) | ss_cold | macro_read |
| calibration_cycles | 40 max | 16 cycles | five corners | macro_read |
| function_corners | 100 % | 100 % of 72 bits a corner | five corners | macro_read |
| read_power | 500 uW max | 430.3 uW (calibrator not counted) | tt | macro_read |
| residual_offset | 4 mV max | 2.61 mV (ss_cold sample 13); worst a corner 2.20 (tt), 2.53 (ff_hot), 2.61 (sf_hot), 2.32 (fs_hot) | 80 samples | sa_trim |
| resolve_time | 600 ps max | 504.2 ps (sample 6); the 16 samples have a mean of 497.8 ps and a sigma of 4.8 ps | ss_cold | sa_trim |
| resolve_after_idle (project) | 600 ps max | 506.3 ps (sample 6), the first read after one or four idle cycles; mean 498.9 ps, sigma 4.7 ps | ss_cold | sa_trim |
| trim_range | 30 mV min | 35.54 mV (41.53 mV at fs_hot) | ff_hot | sa_range |
| read_snm | 120 mV min | 242.8 mV | fs_hot | bitcell_snm |
| function_typical | 512 bits | 512 bits | tt | macro_checkerboard |
| model_agreement | 15 % max | 0.89 % (0.15 % at tt), model 1.946 ns against 1.929 ns | ss_cold | model |
| logic_bench | 0 | 0 failed of 54 checks | RTL around the model of tt | logic |
| logic_reset | 0 | 0 unknown outputs, SLEEP at 0 and at 1 | RTL around the model of tt | logic |
| flow_violations | 0 | 0 | routed calibrator | flow |
| flow_setup_slack | 0 ns min | 0.839 ns (slow), 1.520 ns (fast) | 5 % derate | flow |
| flow_hold_slack | 0 ns min | 0.122 ns (fast), 0.291 ns (slow) | 5 % derate | flow |
| model_committed_table (project) | 15 % max | 0.90 % with the committed tables made from the CI run of commit d85e61a (CI run of commit d957d01) | ss_cold | model |
| model_trim_range (project) | 30 mV min | 35.53 mV (model) | ff_hot | model_trim |
| model_trim_residual (project) | 4 mV max | 3.39 mV (model, noisy decisions; 1.41 mV at sf_hot) | ff_hot | model_trim |
| calibrator_read_power (project) | 20 uW max | 15.7 uW after READY, routed, at tt | tt | flow |
| read power with the calibrator (project goal) | 500 uW max | 446.0 uW | tt | macro_read and flow |
| mismatch_read_snm, mismatch_write_margin (project rows) | 10 mV min | 211.4 mV, 346.7 mV | 16 samples a corner | bitcell_mismatch |
| untrimmed_offset_sigma (printed) | none | 8.04 mV (ss_cold) to 9.51 mV (ff_hot), 8.54 mV at tt, amplifier 0 of 16 samples; over all 64 amplifiers a corner 7.77 (ss_cold) to 11.61 mV (ff_hot), against the 7 mV of the plan | 16 samples a corner | sa_trim |
| sense_noise (project, printed) | none | 0.87 mV (ss_cold) to 1.37 mV (ff_hot), 1.09 mV at tt, an estimate | five corners | sa_noise |
| trim_step (stretch) | 2.5 mV max | 2.69 mV (ff_hot) to 3.04 mV (fs_hot), 2.78 mV at tt; unmet | five corners | sa_range |
| standby_leakage (stretch) | 0.5 uA max | 3.35 uA (0.66 uA at tt); unmet | ff_hot | macro_read |

resolve_time and resolve_after_idle are met with 16 % to spare, and the mean plus three sigma of
their 16 samples lies at 512 ps, under the 540 ps aimed at for draws beyond them. On every
amplifier the reads after one and after four idle cycles come within 5.5 ps of the back-to-back
reads, each pulse landing within 1 mV of its +-8 mV target. Hand runs of the extracted block
alone, with equal inputs, put the first pulse, back-to-back pulses and a pulse after a 15 ns
pause within 1 ps of each other (Design failures, Sense amplifier, second design). model_trim_residual is met with 15 % to spare, and the model's yield
run shows the noise at work (below).

The same run prints, beside the rows: a data-line split at SAE of 57.0 mV (ff_hot, sf_hot) to
83.9 mV (ss_cold) and a kickback at SAE of 0 % at every corner (macro_read); a code-16 offset of
-3.50 mV (ss_cold) to -5.69 mV (ff_hot); a preamplifier gain at the latch's start (sharp2 falling
through half the supply) of 0.90 (ff_hot) to 1.53 (ss_cold), under the 2 of the plan at every
corner; main-pair and auxiliary-pair saturation margins there of 53.1 mV (fs_hot) to 167.4 mV
(ss_cold) and 200.5 mV (fs_hot) to 457.9 mV (ff_hot); and a tail current 100 ps after SAE of
119.4 to 151.4 % of settled, against within 5 % in the plan (sa_range). The rows those items of
the plan serve are met; Design failures, Sense amplifier, second design, has them. The routed
calibrator takes 3,063 um2 and draws 15.7 uW after READY,
8.7 uW of it in the clock gate's latch, against 5 uW in the plan's budget (Design failures,
Model, logic and flow). The forced-offset calibrations of `make test` ended at codes 2 and 28
(tt), 0 and 31 (ss_cold) and 6 and 25 (ff_hot).

The four planted faults were caught in the same run. fault_trim_reversed printed trim ranges of
-48.2 to -42.9 mV (sa_range). fault_aux_tail_ratio, the auxiliary tail at one finger of three in
the layout script and the schematic, took the trim range to 25.9 (ff_hot) to 30.6 mV (fs_hot),
under 30 mV at four corners (sa_range), and left the model's calibration residuals of 4.13 mV
(ff_hot) and 4.03 mV (tt) (model_trim), so the model's row catches it by a thin margin. fault_logic, the decision of amplifier 3 - k steering the
code of amplifier k, failed 14 checks of the logic bench. fault_layout of signoff/sense_amp.toml
was caught by DRC.

Over 1,000 amplifiers a corner calibrated by the model, with offsets drawn from the mean and sigma
of sa_trim's amplifiers and the noise of sa_noise on every decision, 99.2 % (ff_hot) to 100 % (tt,
ss_cold) end within 4 mV, and the worst at 5.03 mV (fs_hot) (`make yield`, model; doc/yield.rst).
None of the 16 beyond 4 mV sits at code 0 or 31: the noisy decisions, not the range, set the
misses. Codes 0 and 31 reach 3.29 sigma from the mean offset at ff_hot and 4.28 to 5.15 sigma
elsewhere.

`make crossings` ran every bench of its list through at the five crossings of the specification's
ranges with every row met (commit 6f1c755, segmented trim DAC, KLU solver; Crossings note). The
model, model_trim, sa_noise, logic and flow benches have not been run at the crossings.

The drawn sense amplifier alone (signoff/sense_amp.toml, extracted, in the same CI run) passes
DRC, LVS, its planted fault fault_layout and its own row: +-8 mV resolves in 262.4 ps at tt, 460.0 ps at
ss_cold and 195.9 ps at ff_hot with SAE from a kit buffer. Its area is 428 um2.

![Sense amplifier layout](doc/sense_amp_layout.png)

## Using it

The project needs these tools on PATH: `signoff` (the project's sign-off), ngspice 45 with
`vlnggen`, Verilator, Icarus Verilog 13, xschem, OpenROAD and Yosys with the stock
OpenROAD-flow-scripts in `$FLOW_HOME`, KLayout's Python module (in `$PYTHON_EXE`), and the IHP
SG13G2 kit under `$PDK_ROOT`. `signoff` is the check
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
writes doc/crossings.rst. `make flow` runs the calibrator through the stock flow into build/flow
and `make logic` runs its bench and reset test. After a signoff run, `make tables` writes the
model's parameter tables from its model and model_trim runs, `make yield` writes doc/yield.rst
and `make plots` the datasheet's plots (RUNS names the signoff folder, build/signoff/ophel_macro
by default, and RUN the words that name the run in the files written).

The model is compiled with the calibrator's RTL, for example in Icarus:

    iverilog -g2012 -s top top.sv model/ophel_macro.sv rtl/trim_calibrator.sv

with `ophel_macro #(.TABLE("model/tables/ss_cold.txt")) buffer (...)` in the chip's netlist.
Its parameters, the own offset of each amplifier among them, are listed in the datasheet's Model
section; VREF is a real input.

Both set up what they need on a fresh machine (`.ci/setup`: apt packages where missing and a
Python environment in build/venv). `bash .ci/run` is the continuous integration: it sets up,
builds, runs `make test` and `signoff run` on every configuration in signoff/, then prints
signoff/pending and the wall time of each step.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | one schematic and symbol a leaf cell, and the xschemrc |
| spice/ | the hand-written macro top and its core without the calibrator, and the array typed out by `spice/gen_array.py` |
| rtl/ | the calibrator and its d_cosim wrapper |
| model/ | the macro model, its parameter tables of the five corners with their generator `model/make_tables.py`, and the yield run |
| flow/ | the calibrator's configuration, constraints and one script for the stock OpenROAD flow |
| layout/ | the KLayout script of the sense amplifier and the script that renders its picture |
| bench/ | ngspice decks, command benches and their measurement code, and the crossing runs |
| signoff/ | the macro's configuration, the locked limits copy, the drawn sense amplifier's own configuration and the pending list |
| tests/ | unit tests of the measurement code and the model, their cases, the forced-offset calibration run and the planted faults |
| doc/ | datasheet, design review, design failure notes, the crossing runs, the model's yield, the plots and the script that draws them |

`spice/array.spice` and `bench/macro_read_stim.spice` are generated; `make check-generated`
compares them with their generators' output. The tables in model/tables are generated by
`make tables` from a CI run and say which.

## Simulation cost

One ngspice thread a run. The figures are from the CI run of commit d957d01 on the eight cores: CPU seconds as sa_trim
and the flow record them for their own runs, and wall time from the run folders elsewhere, each
run sharing the machine with seven to fourteen others.

| Bench | Runs in CI | Each | In all |
|---|---|---|---|
| sa_trim, 16 samples at five corners | 80 | 150 to 252 s CPU (means 169 s at fs_hot to 229 s at ss_cold), 80 to 123 s of it the calibration and, at ss_cold only, 34 to 48 s the pause run | about 254 CPU minutes |
| macro_checkerboard, eight parts of 52 cycles | 8 | 23.8 to 24.4 minutes wall | about 193 minutes |
| macro_read, 54 cycles | 5 | 18.1 to 20.4 minutes wall | about 96 minutes |
| model: block runs, a three-cycle read of the core and two model runs | 5 | 4.8 to 7.0 minutes wall | about 30 minutes |
| model_trim: trip points at four codes, sa_noise's analysis and the model's calibration | 5 | 2.5 to 3.0 minutes wall | about 14 minutes |
| sa_range, five corners | 5 | 1.4 to 1.9 minutes wall | about 8 minutes |
| faults: fault_trim_reversed and fault_aux_tail_ratio on sa_range, fault_aux_tail_ratio on model_trim, fault_logic | 16 | two cores a fault, all four together | 265 s wall at the end of the run |
| flow: the stock flow on the calibrator, its timing and a gate-level power run | 1 | 162 s CPU on two cores, 3.9 minutes wall | about 3 minutes |
| sa_noise | 5 | 24 to 42 s wall | about 3 minutes |
| make test: unit tests and three forced-offset calibrations | 3 | 90 s wall for the step | about 3 minutes |
| logic, bitcell_snm, bitcell_mismatch, signoff/sense_amp.toml | 91 | seconds | about 1 minute |

That is about 570 CPU minutes on eight cores, and CI took 4,526 s (75 minutes), over the 60
minutes it must keep. sa_trim (254 CPU minutes) and the checkerboard (193) hold it there. The spec check took 4,134 s, and the planted faults, which signoff runs
after every other check, 265 s more. The CI run of commit d85e61a, with the same transistor runs
and the pause run at every corner, took 3,805 s earlier the same day on this machine, and every
run of the later one took about a fifth longer: a calibration of one sa_trim sample, alone on the
machine, took 88 to 93 s of CPU with this amplifier or the earlier one, against 51 to 67 s in the
CI run of commit e69e760. Signoff starts the runs in the order of the rows, the locked ones first:
macro_read (read_access) at once, then the sa_trim samples, sa_range and bitcell_snm, and the
checkerboard (function_typical) once those have all started, 45 minutes after signoff began, so
its parts end the spec check; the model, model_trim, flow and sa_noise runs share the cores with
it. The order of the benches in signoff/ophel_macro.toml does not change this. Design failures,
Tools and flow, has the attempts on sa_trim's cost and on the CI time, and Model, logic and flow
the faster trip search of sa_range and model_trim (seven or eight runs a corner in place of ten).

The macro with its bench drivers and loads holds about 4,500 elements and 12,744 circuit
equations. ngspice's KLU solver cuts the macro's matrix factor time to a third; side by side at
ff_hot, macro_read took 18.0 minutes with it and 30.2 minutes with the default solver and
printed the same figures. An earlier design had stopped there with KLU (Design failures, Tools
and flow). KLU also converged on the operating point of a calibration at sf_hot, sample 5, where
the default solver failed. Eight copies of a macro run side by side on the eight cores run at
nearly the speed of one; more simulations than cores is what slows them.

The schematics were first typed out by scratch scripts, which are not kept, and are edited in
xschem from here on.
