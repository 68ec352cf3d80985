* ophel-macro front end: a read from the CLK pin to the wordline and SAE, each with its macro load
.include setup.spice
.include sense_path.spice
.include stimuli.spice

* Newton from zero never converges here, so gmin stepping starts at once
.option noopiter

* SUPPLIES
vdd_macro vdd 0 {vdd}
vbench vbench 0 {vdd}
vref_bench vref_source 0 {vref}
xvref_r vref_source vref 0 rppd w=4u l=1u b=0 m=1

* INPUT REGISTERS
xreg_a0 a0 clk a_q0 vdd 0 input_reg
xreg_a1 a1 clk a_q1 vdd 0 input_reg
xreg_a2 a2 clk a_q2 vdd 0 input_reg
xreg_a3 a3 clk a_q3 vdd 0 input_reg
xreg_a4 a4 clk a_q4 vdd 0 input_reg
xreg_a5 a5 clk a_q5 vdd 0 input_reg
xreg_ce ce clk ce_q vdd 0 input_reg
xreg_we we clk we_q vdd 0 input_reg
xreg_din0 din0 clk din_q0 vdd 0 input_reg
xreg_din1 din1 clk din_q1 vdd 0 input_reg
xreg_din2 din2 clk din_q2 vdd 0 input_reg
xreg_din3 din3 clk din_q3 vdd 0 input_reg
xreg_sleep sleep clk sleep_q vdd 0 input_reg
xreg_cal cal clk cal_q vdd 0 input_reg

* DECODE
* the column predecoder drives only the muxes, so it is left out
xpre_row_low a_q2 a_q3 pa0 pa1 pa2 pa3 vdd 0 predecoder
xpre_row_high a_q4 a_q5 pb0 pb1 pb2 pb3 vdd 0 predecoder
xwl0 pa0 pb0 wlen wl0 vdd 0 wl_driver
xwl1 pa1 pb0 wlen wl1 vdd 0 wl_driver
xwl2 pa2 pb0 wlen wl2 vdd 0 wl_driver
xwl3 pa3 pb0 wlen wl3 vdd 0 wl_driver
xwl4 pa0 pb1 wlen wl4 vdd 0 wl_driver
xwl5 pa1 pb1 wlen wl5 vdd 0 wl_driver
xwl6 pa2 pb1 wlen wl6 vdd 0 wl_driver
xwl7 pa3 pb1 wlen wl7 vdd 0 wl_driver
xwl8 pa0 pb2 wlen wl8 vdd 0 wl_driver
xwl9 pa1 pb2 wlen wl9 vdd 0 wl_driver
xwl10 pa2 pb2 wlen wl10 vdd 0 wl_driver
xwl11 pa3 pb2 wlen wl11 vdd 0 wl_driver
xwl12 pa0 pb3 wlen wl12 vdd 0 wl_driver
xwl13 pa1 pb3 wlen wl13 vdd 0 wl_driver
xwl14 pa2 pb3 wlen wl14 vdd 0 wl_driver
xwl15 pa3 pb3 wlen wl15 vdd 0 wl_driver

* TIMING
xclock clk ce_q we_q cal_q sleep_q sae pch_b wlen wden sae_go bias_en vdd 0 clock_gen
xsae_delay sae_go sae vdd 0 sae_delay

* ROW 1
* the row that address 4 selects, with its 16 cells and the precharge of every column
xr1c0 bl0 blb0 wl1 vdd 0 bitcell
xr1c1 bl1 blb1 wl1 vdd 0 bitcell
xr1c2 bl2 blb2 wl1 vdd 0 bitcell
xr1c3 bl3 blb3 wl1 vdd 0 bitcell
xr1c4 bl4 blb4 wl1 vdd 0 bitcell
xr1c5 bl5 blb5 wl1 vdd 0 bitcell
xr1c6 bl6 blb6 wl1 vdd 0 bitcell
xr1c7 bl7 blb7 wl1 vdd 0 bitcell
xr1c8 bl8 blb8 wl1 vdd 0 bitcell
xr1c9 bl9 blb9 wl1 vdd 0 bitcell
xr1c10 bl10 blb10 wl1 vdd 0 bitcell
xr1c11 bl11 blb11 wl1 vdd 0 bitcell
xr1c12 bl12 blb12 wl1 vdd 0 bitcell
xr1c13 bl13 blb13 wl1 vdd 0 bitcell
xr1c14 bl14 blb14 wl1 vdd 0 bitcell
xr1c15 bl15 blb15 wl1 vdd 0 bitcell
xpch0 bl0 blb0 pch_b vdd precharge
xpch1 bl1 blb1 pch_b vdd precharge
xpch2 bl2 blb2 pch_b vdd precharge
xpch3 bl3 blb3 pch_b vdd precharge
xpch4 bl4 blb4 pch_b vdd precharge
xpch5 bl5 blb5 pch_b vdd precharge
xpch6 bl6 blb6 pch_b vdd precharge
xpch7 bl7 blb7 pch_b vdd precharge
xpch8 bl8 blb8 pch_b vdd precharge
xpch9 bl9 blb9 pch_b vdd precharge
xpch10 bl10 blb10 pch_b vdd precharge
xpch11 bl11 blb11 pch_b vdd precharge
xpch12 bl12 blb12 pch_b vdd precharge
xpch13 bl13 blb13 pch_b vdd precharge
xpch14 bl14 blb14 pch_b vdd precharge
xpch15 bl15 blb15 pch_b vdd precharge

* CAL AND CODES
xbuf_cal cal src_cal vdd 0 sg13g2_buf_1
xbuf_code0 code0 src_code0 vdd 0 sg13g2_buf_1
xbuf_code1 code1 src_code1 vdd 0 sg13g2_buf_1
xbuf_code2 code2 src_code2 vdd 0 sg13g2_buf_1
xbuf_code3 code3 src_code3 vdd 0 sg13g2_buf_1
xbuf_code4 code4 src_code4 vdd 0 sg13g2_buf_1
xbuf_code5 code5 src_code5 vdd 0 sg13g2_buf_1
xbuf_code6 code6 src_code6 vdd 0 sg13g2_buf_1
xbuf_code7 code7 src_code7 vdd 0 sg13g2_buf_1
xbuf_code8 code8 src_code8 vdd 0 sg13g2_buf_1
xbuf_code9 code9 src_code9 vdd 0 sg13g2_buf_1
xbuf_code10 code10 src_code10 vdd 0 sg13g2_buf_1
xbuf_code11 code11 src_code11 vdd 0 sg13g2_buf_1
xbuf_code12 code12 src_code12 vdd 0 sg13g2_buf_1
xbuf_code13 code13 src_code13 vdd 0 sg13g2_buf_1
xbuf_code14 code14 src_code14 vdd 0 sg13g2_buf_1
xbuf_code15 code15 src_code15 vdd 0 sg13g2_buf_1
xbuf_code16 code16 src_code16 vdd 0 sg13g2_buf_1
xbuf_code17 code17 src_code17 vdd 0 sg13g2_buf_1
xbuf_code18 code18 src_code18 vdd 0 sg13g2_buf_1
xbuf_code19 code19 src_code19 vdd 0 sg13g2_buf_1

* CLOCK LOADS
* the clock pins of the kit flip-flops that load DOUT in the macro benches
xload0 load_q0 load_qn0 clk 0 vbench vbench 0 sg13g2_dfrbp_1
xload1 load_q1 load_qn1 clk 0 vbench vbench 0 sg13g2_dfrbp_1
xload2 load_q2 load_qn2 clk 0 vbench vbench 0 sg13g2_dfrbp_1
xload3 load_q3 load_qn3 clk 0 vbench vbench 0 sg13g2_dfrbp_1

.control
save clk sae_go sae wlen wl1 vdd_macro#branch
run
set wr_singlescale
set wr_vecnames
wrdata front.txt v(clk) v(sae_go) v(sae) v(wlen) v(wl1)
.endc
.end
