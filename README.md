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

After RST_N rises, the calibrator holds the bitlines in precharge, fires the sense amplifiers
in every cycle with both inputs at VDD, and sets the five bits of all four codes from the MSB,
two cycles a bit. During the search every trial sits half a trim step low, so the residual
after release lies within half a step. READY rises at the 16th rising edge after reset release
(two for the reset synchroniser, four for bias and ladder settling, ten for the bits). The
ladders and bias stay on during calibration even when SLEEP is high.

## Results

RESULTS_TABLE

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
macro (2,304 in the array). We measured the cost of a clock cycle on a 30 ns run at tt with the
final options (reltol=1e-3, trtol=1, gear, rshunt=1e12), one ngspice thread: 846 time points
and 88.5 s of transient analysis, so 14.8 s and about 140 time points a cycle, plus 55 s for the
operating point. With trtol left at 7 the same run took 9.5 s a cycle, but a nominal
calibration then ended at the wrong code (see the design failure notes). macro_read runs 58 cycles and each
of the four checkerboard runs 88, so neither passes 25 minutes at tt.

The schematics were first typed out by scratch scripts, which are not kept, and are edited in
xschem from here on.
