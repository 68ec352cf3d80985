sense amplifier input-referred noise over its integration window, an estimate
* ngspice has no periodic noise analysis, so the clocked preamplifier is held at its state halfway
* through the integration and .noise is taken there. bench/sa_noise.py integrates the density over
* the window measured here and adds the kT/C of the drains and the data lines; the result is an
* estimate. KLU refuses .noise and the configuration's options carry klu, so the sparse solver
* is set after the header.
.option sparse noinit
.include sense_path.spice
.csparam vdd={vdd}

* BENCH DRIVE
vdd_sense vdd 0 {vdd}
vbench vbench 0 {vdd}
vref_bench vref_source 0 {vref}
xvref_r vref_source vref 0 rppd w=4u l=1u b=0 m=1
vlow level_low 0 0
xdrive_enable bias_en vbench vbench 0 sg13g2_buf_1
xdrive_cal cal_q level_low vbench 0 sg13g2_buf_1
vsense sense_ramp 0 pwl(0 0 0.5n 0 0.53n {vdd})
vsense_hold src_sense sense_ramp 0
xdrive_pch pch_b src_sense vbench 0 sg13g2_buf_4
xdrive_sae_go sae_go src_sense vbench 0 sg13g2_buf_1
xsae_delay sae_go sae vdd 0 sae_delay

* CODE 16 ON EVERY LADDER
xbuf_code0 code0 level_low vdd 0 sg13g2_buf_1
xbuf_code1 code1 level_low vdd 0 sg13g2_buf_1
xbuf_code2 code2 level_low vdd 0 sg13g2_buf_1
xbuf_code3 code3 level_low vdd 0 sg13g2_buf_1
xbuf_code4 code4 vbench vdd 0 sg13g2_buf_1
xbuf_code5 code5 level_low vdd 0 sg13g2_buf_1
xbuf_code6 code6 level_low vdd 0 sg13g2_buf_1
xbuf_code7 code7 level_low vdd 0 sg13g2_buf_1
xbuf_code8 code8 level_low vdd 0 sg13g2_buf_1
xbuf_code9 code9 vbench vdd 0 sg13g2_buf_1
xbuf_code10 code10 level_low vdd 0 sg13g2_buf_1
xbuf_code11 code11 level_low vdd 0 sg13g2_buf_1
xbuf_code12 code12 level_low vdd 0 sg13g2_buf_1
xbuf_code13 code13 level_low vdd 0 sg13g2_buf_1
xbuf_code14 code14 vbench vdd 0 sg13g2_buf_1
xbuf_code15 code15 level_low vdd 0 sg13g2_buf_1
xbuf_code16 code16 level_low vdd 0 sg13g2_buf_1
xbuf_code17 code17 level_low vdd 0 sg13g2_buf_1
xbuf_code18 code18 level_low vdd 0 sg13g2_buf_1
xbuf_code19 code19 vbench vdd 0 sg13g2_buf_1

* OUTPUT LOADS
xout0 out0 out_b0 dout0 vdd 0 dout_latch
xout1 out1 out_b1 dout1 vdd 0 dout_latch
xout2 out2 out_b2 dout2 vdd 0 dout_latch
xout3 out3 out_b3 dout3 vdd 0 dout_latch
xwire0 dout0 0 cparasitic c=10f
xwire1 dout1 0 cparasitic c=10f
xwire2 dout2 0 cparasitic c=10f
xwire3 dout3 0 cparasitic c=10f

* MID-WINDOW HOLDS ON AMPLIFIER 0
* Every hold resistor is noiseless and 1e12 ohm in the transient, so the circuit runs as in a
* read, and is set to 1e-3 ohm for the operating point and the noise analysis. The drains, rep
* and VBN are held through 1 H, which pins their DC values and is open across the noise band, so
* the drains integrate and sa_bias still makes its noise on VBN. The lines are held directly,
* because the noise input must reach the gates unfiltered. vin sits between the two line
* sources, so its value is INP - INN.
vin line_p line_n dc 0 ac 1
vline line_n 0 {vdd}
rline_p line_p inp0 1e12 noisy=0
rline_n line_n inn0 1e12 noisy=0
vhold_drain hold_drain 0 0
lhold_drain_p hold_drain hold_drain_p 1
lhold_drain_n hold_drain hold_drain_n 1
rhold_drain_p hold_drain_p xsa0.drain_p 1e12 noisy=0
rhold_drain_n hold_drain_n xsa0.drain_n 1e12 noisy=0
vhold_rep hold_rep 0 0
lhold_rep hold_rep hold_rep_l 1
rhold_rep hold_rep_l xsa0.rep 1e12 noisy=0
vhold_vbn hold_vbn 0 0
lhold_vbn hold_vbn hold_vbn_l 1
rhold_vbn hold_vbn_l vbn 1e12 noisy=0

* OTHER AMPLIFIERS
* Their lines float once precharge is off, so each gets a DC path to VDD.
rfloat_inp1 vdd inp1 1e12 noisy=0
rfloat_inn1 vdd inn1 1e12 noisy=0
rfloat_inp2 vdd inp2 1e12 noisy=0
rfloat_inn2 vdd inn2 1e12 noisy=0
rfloat_inp3 vdd inp3 1e12 noisy=0
rfloat_inn3 vdd inn3 1e12 noisy=0

* PROBES
iprobe xsa0.drain_n xsa0.drain_p dc 0 ac 0
btemp temp_node 0 v=temper

.control
* WINDOW
save v(sae) v(xsa0.sharp2) v(xsa0.drain_p) v(xsa0.drain_n) v(inp0) v(inn0) v(vbn)
tran 5p 2n
let half = vdd / 2
let drains = (v(xsa0.drain_p) + v(xsa0.drain_n)) / 2
meas tran sae_at when v(sae)=$&half rise=1
meas tran latch_at when v(xsa0.sharp2)=$&half fall=1
meas tran start_v find drains at=$&sae_at
meas tran latch_v find drains at=$&latch_at
let mid_v = (start_v + latch_v) / 2
meas tran mid_at when drains=$&mid_v fall=1
meas tran vbn_mid find v(vbn) at=$&mid_at
meas tran inp_mid find v(inp0) at=$&mid_at
meas tran inn_mid find v(inn0) at=$&mid_at
let split = inp_mid - inn_mid
let window_ps = (latch_at - sae_at) * 1e12
let fall_mv = (start_v - latch_v) * 1e3
print window_ps fall_mv

* MID-WINDOW OPERATING POINT
* The drains are held halfway down their fall from SAE to the latch's start, VBN and the lines
* at their values at that instant. rep has crossed the first inverter's threshold by then while
* sharp2 and fire have not switched, so rep is held at VDD to keep the chain at those levels.
alter @vsense_hold[dc] = $&vdd
alter @vhold_drain[dc] = $&mid_v
alter @vhold_rep[dc] = $&vdd
alter @vhold_vbn[dc] = $&vbn_mid
alter @vline[dc] = $&inn_mid
alter @vin[dc] = $&split
alter rline_p = 1e-3
alter rline_n = 1e-3
alter rhold_drain_p = 1e-3
alter rhold_drain_n = 1e-3
alter rhold_rep = 1e-3
alter rhold_vbn = 1e-3
* the transient's save list would leave the later analyses empty
delete all
op
if v(xsa0.fire) gt 0.1 * vdd
  echo "Error: fire is high in the held operating point"
end
if v(xsa0.sharp2) lt 0.9 * vdd
  echo "Error: sharp2 is low in the held operating point, so the tails are cut"
end
if v(sae) lt 0.9 * vdd
  echo "Error: SAE is low in the held operating point"
end
let temp_c = v(temp_node)
print temp_c

* NOISE
noise v(xsa0.drain_p, xsa0.drain_n) vin dec 50 1 100g
setplot previous
wrdata noise.txt inoise_spectrum

* DRAIN TRANSCONDUCTANCE AND CAPACITANCE
* The gain from the input to the drains is gm times one drain's impedance, and iprobe sees two
* drains in series, so gm is 2 |H| / |Z| and each drain's differential-mode capacitance is
* 2 Im(1 / Z) / omega.
ac lin 1 100meg 100meg
let transfer = abs(v(xsa0.drain_p) - v(xsa0.drain_n))
set transfer = "$&transfer"
alter @vin[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 100meg 100meg
let impedance = v(xsa0.drain_p) - v(xsa0.drain_n)
let gm_us = 2 * $transfer / abs(impedance) * 1e6
let drain_ff = 2 * imag(1 / impedance) / (2 * pi * real(frequency)) * 1e15
print gm_us drain_ff
.endc
.end
