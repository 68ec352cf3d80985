* ophel-macro: 256-bit 6T SRAM, 16 x 16, 4-bit word through a 4:1 column mux
* The core is the macro without its calibrator, so that a bench can force CAL and the codes.
* Its registers and output latches take their initial state from the level above.
.subckt ophel_macro_core CLK CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 SLEEP CAL
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ CODE10 CODE11 CODE12 CODE13 CODE14 CODE15 CODE16 CODE17 CODE18 CODE19
+ DOUT0 DOUT1 DOUT2 DOUT3 VREF VDD VSS

* INPUT REGISTERS
xreg_a0 A0 CLK a_q0 VDD VSS input_reg
xreg_a1 A1 CLK a_q1 VDD VSS input_reg
xreg_a2 A2 CLK a_q2 VDD VSS input_reg
xreg_a3 A3 CLK a_q3 VDD VSS input_reg
xreg_a4 A4 CLK a_q4 VDD VSS input_reg
xreg_a5 A5 CLK a_q5 VDD VSS input_reg
xreg_ce CE CLK ce_q VDD VSS input_reg
xreg_we WE CLK we_q VDD VSS input_reg
xreg_din0 DIN0 CLK din_q0 VDD VSS input_reg
xreg_din1 DIN1 CLK din_q1 VDD VSS input_reg
xreg_din2 DIN2 CLK din_q2 VDD VSS input_reg
xreg_din3 DIN3 CLK din_q3 VDD VSS input_reg
xreg_sleep SLEEP CLK sleep_q VDD VSS input_reg
xreg_cal CAL CLK cal_q VDD VSS input_reg

* DECODE
* A[3:2] and A[5:4] pick the row, A[1:0] the column of four
xpre_row_low a_q2 a_q3 pa0 pa1 pa2 pa3 VDD VSS predecoder
xpre_row_high a_q4 a_q5 pb0 pb1 pb2 pb3 VDD VSS predecoder
xpre_col a_q0 a_q1 sel0 sel1 sel2 sel3 VDD VSS predecoder
xwl0 pa0 pb0 wlen wl0 VDD VSS wl_driver
xwl1 pa1 pb0 wlen wl1 VDD VSS wl_driver
xwl2 pa2 pb0 wlen wl2 VDD VSS wl_driver
xwl3 pa3 pb0 wlen wl3 VDD VSS wl_driver
xwl4 pa0 pb1 wlen wl4 VDD VSS wl_driver
xwl5 pa1 pb1 wlen wl5 VDD VSS wl_driver
xwl6 pa2 pb1 wlen wl6 VDD VSS wl_driver
xwl7 pa3 pb1 wlen wl7 VDD VSS wl_driver
xwl8 pa0 pb2 wlen wl8 VDD VSS wl_driver
xwl9 pa1 pb2 wlen wl9 VDD VSS wl_driver
xwl10 pa2 pb2 wlen wl10 VDD VSS wl_driver
xwl11 pa3 pb2 wlen wl11 VDD VSS wl_driver
xwl12 pa0 pb3 wlen wl12 VDD VSS wl_driver
xwl13 pa1 pb3 wlen wl13 VDD VSS wl_driver
xwl14 pa2 pb3 wlen wl14 VDD VSS wl_driver
xwl15 pa3 pb3 wlen wl15 VDD VSS wl_driver

* TIMING
xclock CLK ce_q we_q cal_q sleep_q sae pch_b wlen wden sae_go bias_en VDD VSS clock_gen
xsae_delay sae_go sae VDD VSS sae_delay

* ARRAY AND PRECHARGE
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ VDD VSS array
xpch0 bl0 blb0 pch_b VDD precharge
xpch1 bl1 blb1 pch_b VDD precharge
xpch2 bl2 blb2 pch_b VDD precharge
xpch3 bl3 blb3 pch_b VDD precharge
xpch4 bl4 blb4 pch_b VDD precharge
xpch5 bl5 blb5 pch_b VDD precharge
xpch6 bl6 blb6 pch_b VDD precharge
xpch7 bl7 blb7 pch_b VDD precharge
xpch8 bl8 blb8 pch_b VDD precharge
xpch9 bl9 blb9 pch_b VDD precharge
xpch10 bl10 blb10 pch_b VDD precharge
xpch11 bl11 blb11 pch_b VDD precharge
xpch12 bl12 blb12 pch_b VDD precharge
xpch13 bl13 blb13 pch_b VDD precharge
xpch14 bl14 blb14 pch_b VDD precharge
xpch15 bl15 blb15 pch_b VDD precharge

* COLUMN MUXES AND WRITE DRIVERS
* bit b uses columns 4b to 4b+3
xmux0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3 dl0 dlb0 pch_b VDD VSS column_mux
xmux1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 sel0 sel1 sel2 sel3 dl1 dlb1 pch_b VDD VSS column_mux
xmux2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 sel0 sel1 sel2 sel3 dl2 dlb2 pch_b VDD VSS column_mux
xmux3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 sel0 sel1 sel2 sel3 dl3 dlb3 pch_b VDD VSS column_mux
xwrite0 din_q0 wden dl0 dlb0 VDD VSS write_driver
xwrite1 din_q1 wden dl1 dlb1 VDD VSS write_driver
xwrite2 din_q2 wden dl2 dlb2 VDD VSS write_driver
xwrite3 din_q3 wden dl3 dlb3 VDD VSS write_driver

* SENSE AMPLIFIERS, TRIM AND OUTPUT LATCHES
xbias bias_en vbn VDD VSS sa_bias
xdac0 VREF bias_en cal_q code0 code1 code2 code3 code4 trimp0 trimn0 VDD VSS trim_dac
xdac1 VREF bias_en cal_q code5 code6 code7 code8 code9 trimp1 trimn1 VDD VSS trim_dac
xdac2 VREF bias_en cal_q code10 code11 code12 code13 code14 trimp2 trimn2 VDD VSS trim_dac
xdac3 VREF bias_en cal_q code15 code16 code17 code18 code19 trimp3 trimn3 VDD VSS trim_dac
xsa0 dl0 dlb0 trimp0 trimn0 vbn sae out0 out_b0 VDD VSS sense_amp
xsa1 dl1 dlb1 trimp1 trimn1 vbn sae out1 out_b1 VDD VSS sense_amp
xsa2 dl2 dlb2 trimp2 trimn2 vbn sae out2 out_b2 VDD VSS sense_amp
xsa3 dl3 dlb3 trimp3 trimn3 vbn sae out3 out_b3 VDD VSS sense_amp
xout0 out0 out_b0 DOUT0 VDD VSS dout_latch
xout1 out1 out_b1 DOUT1 VDD VSS dout_latch
xout2 out2 out_b2 DOUT2 VDD VSS dout_latch
xout3 out3 out_b3 DOUT3 VDD VSS dout_latch
.ends ophel_macro_core

.subckt ophel_macro CLK RST_N CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 SLEEP
+ DOUT0 DOUT1 DOUT2 DOUT3 READY VREF VDD VSS
xcore CLK CE WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 SLEEP cal
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ DOUT0 DOUT1 DOUT2 DOUT3 VREF VDD VSS ophel_macro_core

* CALIBRATOR
* The calibrator runs in d_cosim. Its bridges switch at 0.3 and 0.7 of VDD with 20 ps delays
* (the defaults are 0.1 V, 0.9 V and 1 ns), and kit buffers drive the analog blocks from them.
* d_cosim takes the first node of a vector as its most significant bit.
acal_in [DOUT3 DOUT2 DOUT1 DOUT0 RST_N CLK] [d_decision3 d_decision2 d_decision1 d_decision0 d_rst_n d_clk] calibrator_in
acalibrator [d_decision3 d_decision2 d_decision1 d_decision0 d_rst_n d_clk]
+ [d_ready d_cal d_code19 d_code18 d_code17 d_code16 d_code15 d_code14 d_code13 d_code12 d_code11
+ d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] calibrator
acal_out [d_ready d_cal d_code19 d_code18 d_code17 d_code16 d_code15 d_code14 d_code13 d_code12 d_code11
+ d_code10 d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [a_ready a_cal a_code19 a_code18 a_code17 a_code16 a_code15 a_code14 a_code13 a_code12 a_code11
+ a_code10 a_code9 a_code8 a_code7 a_code6 a_code5 a_code4 a_code3 a_code2 a_code1 a_code0] calibrator_out
xbuf_ready READY a_ready VDD VSS sg13g2_buf_1
xbuf_cal cal a_cal VDD VSS sg13g2_buf_1
xbuf_code0 code0 a_code0 VDD VSS sg13g2_buf_1
xbuf_code1 code1 a_code1 VDD VSS sg13g2_buf_1
xbuf_code2 code2 a_code2 VDD VSS sg13g2_buf_1
xbuf_code3 code3 a_code3 VDD VSS sg13g2_buf_1
xbuf_code4 code4 a_code4 VDD VSS sg13g2_buf_1
xbuf_code5 code5 a_code5 VDD VSS sg13g2_buf_1
xbuf_code6 code6 a_code6 VDD VSS sg13g2_buf_1
xbuf_code7 code7 a_code7 VDD VSS sg13g2_buf_1
xbuf_code8 code8 a_code8 VDD VSS sg13g2_buf_1
xbuf_code9 code9 a_code9 VDD VSS sg13g2_buf_1
xbuf_code10 code10 a_code10 VDD VSS sg13g2_buf_1
xbuf_code11 code11 a_code11 VDD VSS sg13g2_buf_1
xbuf_code12 code12 a_code12 VDD VSS sg13g2_buf_1
xbuf_code13 code13 a_code13 VDD VSS sg13g2_buf_1
xbuf_code14 code14 a_code14 VDD VSS sg13g2_buf_1
xbuf_code15 code15 a_code15 VDD VSS sg13g2_buf_1
xbuf_code16 code16 a_code16 VDD VSS sg13g2_buf_1
xbuf_code17 code17 a_code17 VDD VSS sg13g2_buf_1
xbuf_code18 code18 a_code18 VDD VSS sg13g2_buf_1
xbuf_code19 code19 a_code19 VDD VSS sg13g2_buf_1
.model calibrator_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=20p fall_delay=20p
.model calibrator_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p

* INITIAL STATE
* every register starts at 0 except CAL, which the calibrator holds at 1 from reset
.ic v(xcore.xreg_a0.master)=0 v(xcore.xreg_a0.master_b)={vdd} v(xcore.xreg_a0.slave)={vdd} v(xcore.xreg_a0.slave_b)=0
.ic v(xcore.xreg_a1.master)=0 v(xcore.xreg_a1.master_b)={vdd} v(xcore.xreg_a1.slave)={vdd} v(xcore.xreg_a1.slave_b)=0
.ic v(xcore.xreg_a2.master)=0 v(xcore.xreg_a2.master_b)={vdd} v(xcore.xreg_a2.slave)={vdd} v(xcore.xreg_a2.slave_b)=0
.ic v(xcore.xreg_a3.master)=0 v(xcore.xreg_a3.master_b)={vdd} v(xcore.xreg_a3.slave)={vdd} v(xcore.xreg_a3.slave_b)=0
.ic v(xcore.xreg_a4.master)=0 v(xcore.xreg_a4.master_b)={vdd} v(xcore.xreg_a4.slave)={vdd} v(xcore.xreg_a4.slave_b)=0
.ic v(xcore.xreg_a5.master)=0 v(xcore.xreg_a5.master_b)={vdd} v(xcore.xreg_a5.slave)={vdd} v(xcore.xreg_a5.slave_b)=0
.ic v(xcore.xreg_ce.master)=0 v(xcore.xreg_ce.master_b)={vdd} v(xcore.xreg_ce.slave)={vdd} v(xcore.xreg_ce.slave_b)=0
.ic v(xcore.xreg_we.master)=0 v(xcore.xreg_we.master_b)={vdd} v(xcore.xreg_we.slave)={vdd} v(xcore.xreg_we.slave_b)=0
.ic v(xcore.xreg_din0.master)=0 v(xcore.xreg_din0.master_b)={vdd} v(xcore.xreg_din0.slave)={vdd} v(xcore.xreg_din0.slave_b)=0
.ic v(xcore.xreg_din1.master)=0 v(xcore.xreg_din1.master_b)={vdd} v(xcore.xreg_din1.slave)={vdd} v(xcore.xreg_din1.slave_b)=0
.ic v(xcore.xreg_din2.master)=0 v(xcore.xreg_din2.master_b)={vdd} v(xcore.xreg_din2.slave)={vdd} v(xcore.xreg_din2.slave_b)=0
.ic v(xcore.xreg_din3.master)=0 v(xcore.xreg_din3.master_b)={vdd} v(xcore.xreg_din3.slave)={vdd} v(xcore.xreg_din3.slave_b)=0
.ic v(xcore.xreg_sleep.master)=0 v(xcore.xreg_sleep.master_b)={vdd} v(xcore.xreg_sleep.slave)={vdd} v(xcore.xreg_sleep.slave_b)=0
.ic v(xcore.xreg_cal.master)={vdd} v(xcore.xreg_cal.master_b)=0 v(xcore.xreg_cal.slave)=0 v(xcore.xreg_cal.slave_b)={vdd}
.ic v(xcore.xout0.state)=0 v(xcore.xout0.state_b)={vdd}
.ic v(xcore.xout1.state)=0 v(xcore.xout1.state_b)={vdd}
.ic v(xcore.xout2.state)=0 v(xcore.xout2.state_b)={vdd}
.ic v(xcore.xout3.state)=0 v(xcore.xout3.state_b)={vdd}
.ends ophel_macro
