* sense path calibrating through the calibrator, data lines precharged and released by clock_gen
.include setup.spice
.include sense_path.spice
.include cell_current.spice
.include stimuli.spice

* OUTPUT LATCHES AND LOADS
* Each DOUT carries the D pin of a kit flip-flop, as the calibrator's input register and the
* chip's capture register present it: 2.65 fF, the largest D capacitance of sg13g2_dfrbp_1 in the
* kit's typical Liberty (sg13g2_stdcell_typ_1p20V_25C), and 10 fF of wire. The flip-flop itself,
* 34 transistors clocked every cycle, made a tenth of the calibration's CPU and is not simulated.
xout0 out0 out_b0 dout0 vdd 0 dout_latch
xout1 out1 out_b1 dout1 vdd 0 dout_latch
xout2 out2 out_b2 dout2 vdd 0 dout_latch
xout3 out3 out_b3 dout3 vdd 0 dout_latch
.ic v(xout0.state)=0 v(xout0.state_b)={vdd} v(xout1.state)=0 v(xout1.state_b)={vdd}
.ic v(xout2.state)=0 v(xout2.state_b)={vdd} v(xout3.state)=0 v(xout3.state_b)={vdd}
xload0 dout0 0 cparasitic c=2.65f
xload1 dout1 0 cparasitic c=2.65f
xload2 dout2 0 cparasitic c=2.65f
xload3 dout3 0 cparasitic c=2.65f
xwire0 dout0 0 cparasitic c=10f
xwire1 dout1 0 cparasitic c=10f
xwire2 dout2 0 cparasitic c=10f
xwire3 dout3 0 cparasitic c=10f

* CONTROL PATH
xreg_cal cal clk cal_q vdd 0 input_reg
.ic v(xreg_cal.master)={vdd} v(xreg_cal.master_b)=0 v(xreg_cal.slave)=0 v(xreg_cal.slave_b)={vdd}
xclock clk 0 0 cal_q 0 sae pch_b wlen wden sae_go bias_en vdd 0 clock_gen
xsae_delay sae_go sae vdd 0 sae_delay
xbuf_cal cal a_cal vdd 0 sg13g2_buf_1
xbuf_ready ready a_ready vdd 0 sg13g2_buf_1
xbuf_code0 code0 a_code0 vdd 0 sg13g2_buf_1
xbuf_code1 code1 a_code1 vdd 0 sg13g2_buf_1
xbuf_code2 code2 a_code2 vdd 0 sg13g2_buf_1
xbuf_code3 code3 a_code3 vdd 0 sg13g2_buf_1
xbuf_code4 code4 a_code4 vdd 0 sg13g2_buf_1
xbuf_code5 code5 a_code5 vdd 0 sg13g2_buf_1
xbuf_code6 code6 a_code6 vdd 0 sg13g2_buf_1
xbuf_code7 code7 a_code7 vdd 0 sg13g2_buf_1
xbuf_code8 code8 a_code8 vdd 0 sg13g2_buf_1
xbuf_code9 code9 a_code9 vdd 0 sg13g2_buf_1
xbuf_code10 code10 a_code10 vdd 0 sg13g2_buf_1
xbuf_code11 code11 a_code11 vdd 0 sg13g2_buf_1
xbuf_code12 code12 a_code12 vdd 0 sg13g2_buf_1
xbuf_code13 code13 a_code13 vdd 0 sg13g2_buf_1
xbuf_code14 code14 a_code14 vdd 0 sg13g2_buf_1
xbuf_code15 code15 a_code15 vdd 0 sg13g2_buf_1
xbuf_code16 code16 a_code16 vdd 0 sg13g2_buf_1
xbuf_code17 code17 a_code17 vdd 0 sg13g2_buf_1
xbuf_code18 code18 a_code18 vdd 0 sg13g2_buf_1
xbuf_code19 code19 a_code19 vdd 0 sg13g2_buf_1

* CALIBRATOR
* Bridges switch at 0.3 and 0.7 of VDD with 20 ps delays; the defaults (0.1 V, 0.9 V, 1 ns) make
* the sampled decision depend on the corner.
acal_in [dout3 dout2 dout1 dout0 rst_n clk] [d_decision3 d_decision2 d_decision1 d_decision0 d_rst_n d_clk] calibrator_in
acalibrator [d_decision3 d_decision2 d_decision1 d_decision0 d_rst_n d_clk]
+ [d_ready d_cal d_code19 d_code18 d_code17 d_code16 d_code15 d_code14 d_code13 d_code12 d_code11
+ d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] calibrator
acal_out [d_ready d_cal d_code19 d_code18 d_code17 d_code16 d_code15 d_code14 d_code13 d_code12 d_code11
+ d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [a_ready a_cal a_code19 a_code18 a_code17 a_code16 a_code15 a_code14 a_code13 a_code12 a_code11
+ a_code10 a_code9 a_code8 a_code7 a_code6 a_code5 a_code4 a_code3 a_code2 a_code1 a_code0] calibrator_out
.model calibrator_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=20p fall_delay=20p
.model calibrator_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p

* BENCH DRIVE
vdd_sense vdd 0 {vdd}
vbench vbench 0 {vdd}
vref_bench vref_source 0 {vref}
xvref_r vref_source vref 0 rppd w=4u l=1u b=0 m=1
xdrive_clk clk src_clk vbench 0 sg13g2_buf_4
xdrive_rst_n rst_n src_rst_n vbench 0 sg13g2_buf_1

.control
save time clk rst_n ready sae inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 code0 code1 code2 code3 code4
+ code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
run
set wr_singlescale
set wr_vecnames
wrdata calibration.txt v(clk) v(rst_n) v(ready) v(sae) v(inp0) v(inn0) v(inp1) v(inn1) v(inp2) v(inn2)
+ v(inp3) v(inn3) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
+ v(code9) v(code10) v(code11) v(code12) v(code13) v(code14) v(code15) v(code16) v(code17) v(code18) v(code19)
.endc
.end
