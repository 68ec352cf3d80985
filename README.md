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

All figures come from schematic simulations (every block as transistors, the calibrator in
d_cosim). They were printed by the CI run of commit 73a6563 on 2026-12-25: `bash .ci/run` on a
clean clone with an empty HOME, whose `signoff run signoff/ophel_macro.toml` ended SIGNOFF OPEN
(9 of 17 rows passed, the rest listed in signoff/pending) after a CI wall time of 4,546 s. The
run of commit 7036834 before it printed the same sense-amplifier figures. No layout has been
drawn or extracted yet, so no figure comes from an extracted layout.

| Row | Limit | Figure | Where | Bench |
|---|---|---|---|---|
| read_access | 2.5 ns max | 2.05 ns (0.90 ns at ff_hot, 1.25 ns at tt) | ss_cold | macro_read, five corners |
| calibration_cycles | 40 max | 16 cycles | every corner | macro_read |
| function_corners | 100 % | 100 % of 72 bits a corner | every corner | macro_read |
| function_typical | 512 bits | 512 bits (64 in each of eight parts) | tt | macro_checkerboard |
| read_power | 500 uW max | 348 uW (calibrator not counted) | tt | macro_read |
| read_snm | 120 mV min | 243 mV | fs_hot | bitcell_snm, five corners |
| trim_range | 30 mV min | 31.6 mV | ss_cold | sa_range, five corners |
| trim_step (stretch) | 2.5 mV max | 2.44 mV | ff_hot | sa_range, five corners |
| residual_offset | 4 mV max | 119.75 mV (sf_hot sample 8); worst a corner 59.75 (ss_cold) to 119.75 mV; median sample 7.25 (tt) to 16 mV (ff_hot); 10 of 80 samples within 4 mV; unmet | five corners, 16 samples each | sa_trim |
| resolve_time | 600 ps max | 1086.7 ps (ss_cold sample 3; 660 ps at best); unmet | ss_cold, 16 samples | sa_trim |
| untrimmed_offset_sigma (printed) | none | 28.7 mV at tt, up to 38.3 mV | five corners | sa_trim |
| standby_leakage (stretch) | 0.5 uA max | 3.27 uA (0.64 uA at tt); unmet | ff_hot | macro_read |
| model_agreement, logic and flow rows | | not built yet | | |

The data-line split at SAE is 70 mV at sf_hot and 93 to 98 mV elsewhere (macro_read), inside
the 30 to 120 mV window of the timing budget. The project's own bitcell mismatch rows (16
samples a corner) give a smallest read SNM of 211 mV (fs_hot) and a smallest write margin of
347 mV (ss_cold). sa_range prints an attenuation of 0.47 to 0.48 and a smallest drain margin of
113 mV (ff_hot). In the same run the five macro_read corners ran side by side with the first
sense-amplifier samples, and the eight checkerboard parts, started together once those samples
were done, took 19 to 20 minutes each. Every row that is not met stands in signoff/pending with
its reason.

## Using it

The project needs these tools on PATH: `signoff` (the project's sign-off), ngspice 45 with
`vlnggen`, Verilator, xschem, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the check
that decides whether the macro is signed off, and only a last line of SIGNOFF PASS from
`signoff run signoff/ophel_macro.toml` means that it is.

The main job builds everything and runs the checkerboard of the whole macro at tt through
signoff:

    make checkerboard

The tests build everything, run the unit tests and the forced-offset calibration runs at tt,
ss_cold and ff_hot:

    make test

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
| bench/ | ngspice decks, command benches and their measurement code |
| signoff/ | the configuration, the locked limits copy and the pending list |
| tests/ | unit tests of the measurement code and the forced-offset calibration run |
| doc/ | design review and design failure notes |

`spice/array.spice` and `bench/macro_read_stim.spice` are generated; `make check-generated`
compares them with their generators' output.

## Simulation cost

The macro with its bench drivers and loads holds about 4,500 elements, 4,323 of them in the
macro (2,304 in the array), and 12,744 circuit equations once the device models' internal nodes
are counted. The cost of a clock cycle was measured on a 30 ns run at tt with the simulator
options of the benches of that time (reltol=1e-3, trtol=1, gear, rshunt=1e12) and a largest
step of 100 ps (the benches now allow 200 ps), one ngspice thread: 846 time points and 88.5 s
of transient analysis, so 14.8 s and about 140 time points a cycle, plus 55 s for the operating
point. With trtol left at 7 the same run took 9.5 s a cycle, but a nominal calibration then
ended at the wrong code (see the design failure notes). Device evaluation takes nearly 90 % of
the analysis time. ngspice's KLU solver cut the macro's matrix factor time to a third and ran a
sense-path calibration at tt 16 % faster (117 s to 98 s) with the same codes, but it stopped
macro_read at ff_hot with a timestep too small, so the benches keep the default solver.

macro_read runs 54 cycles. Four 16-word checkerboard runs of 84 cycles took 31 minutes each
with ten simulations sharing the eight cores, over the 25 minutes allowed for one run, so the
bench splits the 64 words into eight runs of 52 cycles and starts one a core, all eight at once
on an eight-core machine. Eight copies of the 30 ns macro run side by side took 142 to 149 s
against 140 s for one alone, so the earlier slowdown came from more simulations than cores, not
from memory traffic.

The schematics were first typed out by scratch scripts, which are not kept, and are edited in
xschem from here on.
