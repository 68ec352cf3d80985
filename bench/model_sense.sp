* ophel-macro sense path: the read columns of rows 0 and 1, muxes, sense amplifiers and DOUT,
* with the clock generator's own wordline timing and sense enable from the bench
.include setup.spice
.include stimuli.spice

* Newton from zero never converges here, so gmin stepping starts at once
.option noopiter

* SUPPLIES
vdd_macro vdd 0 {vdd}
vbench vbench 0 {vdd}
vref_bench vref_source 0 {vref}
xvref_r vref_source vref 0 rppd w=4u l=1u b=0 m=1

* TIMING
* SAE_GO comes from the bench, so the clock generator's own output drives only its wire
xclock clk ce_q we_q cal_q sleep_q sae pch_b wlen wden sae_go_unused bias_en vdd 0 clock_gen
xsae_delay sae_go sae vdd 0 sae_delay

* WORDLINE DRIVERS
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

* CELLS
* rows 0 and 1 in full, so each wordline carries its 16 cells, and the other 14 rows on the
* columns that the muxes select (A[1:0] = 2), so each read bitline carries its 16 cells
xr0c0 bl0 blb0 wl0 vdd 0 bitcell
xr0c1 bl1 blb1 wl0 vdd 0 bitcell
xr0c2 bl2 blb2 wl0 vdd 0 bitcell
xr0c3 bl3 blb3 wl0 vdd 0 bitcell
xr0c4 bl4 blb4 wl0 vdd 0 bitcell
xr0c5 bl5 blb5 wl0 vdd 0 bitcell
xr0c6 bl6 blb6 wl0 vdd 0 bitcell
xr0c7 bl7 blb7 wl0 vdd 0 bitcell
xr0c8 bl8 blb8 wl0 vdd 0 bitcell
xr0c9 bl9 blb9 wl0 vdd 0 bitcell
xr0c10 bl10 blb10 wl0 vdd 0 bitcell
xr0c11 bl11 blb11 wl0 vdd 0 bitcell
xr0c12 bl12 blb12 wl0 vdd 0 bitcell
xr0c13 bl13 blb13 wl0 vdd 0 bitcell
xr0c14 bl14 blb14 wl0 vdd 0 bitcell
xr0c15 bl15 blb15 wl0 vdd 0 bitcell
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
xr2c2 bl2 blb2 wl2 vdd 0 bitcell
xr2c6 bl6 blb6 wl2 vdd 0 bitcell
xr2c10 bl10 blb10 wl2 vdd 0 bitcell
xr2c14 bl14 blb14 wl2 vdd 0 bitcell
xr3c2 bl2 blb2 wl3 vdd 0 bitcell
xr3c6 bl6 blb6 wl3 vdd 0 bitcell
xr3c10 bl10 blb10 wl3 vdd 0 bitcell
xr3c14 bl14 blb14 wl3 vdd 0 bitcell
xr4c2 bl2 blb2 wl4 vdd 0 bitcell
xr4c6 bl6 blb6 wl4 vdd 0 bitcell
xr4c10 bl10 blb10 wl4 vdd 0 bitcell
xr4c14 bl14 blb14 wl4 vdd 0 bitcell
xr5c2 bl2 blb2 wl5 vdd 0 bitcell
xr5c6 bl6 blb6 wl5 vdd 0 bitcell
xr5c10 bl10 blb10 wl5 vdd 0 bitcell
xr5c14 bl14 blb14 wl5 vdd 0 bitcell
xr6c2 bl2 blb2 wl6 vdd 0 bitcell
xr6c6 bl6 blb6 wl6 vdd 0 bitcell
xr6c10 bl10 blb10 wl6 vdd 0 bitcell
xr6c14 bl14 blb14 wl6 vdd 0 bitcell
xr7c2 bl2 blb2 wl7 vdd 0 bitcell
xr7c6 bl6 blb6 wl7 vdd 0 bitcell
xr7c10 bl10 blb10 wl7 vdd 0 bitcell
xr7c14 bl14 blb14 wl7 vdd 0 bitcell
xr8c2 bl2 blb2 wl8 vdd 0 bitcell
xr8c6 bl6 blb6 wl8 vdd 0 bitcell
xr8c10 bl10 blb10 wl8 vdd 0 bitcell
xr8c14 bl14 blb14 wl8 vdd 0 bitcell
xr9c2 bl2 blb2 wl9 vdd 0 bitcell
xr9c6 bl6 blb6 wl9 vdd 0 bitcell
xr9c10 bl10 blb10 wl9 vdd 0 bitcell
xr9c14 bl14 blb14 wl9 vdd 0 bitcell
xr10c2 bl2 blb2 wl10 vdd 0 bitcell
xr10c6 bl6 blb6 wl10 vdd 0 bitcell
xr10c10 bl10 blb10 wl10 vdd 0 bitcell
xr10c14 bl14 blb14 wl10 vdd 0 bitcell
xr11c2 bl2 blb2 wl11 vdd 0 bitcell
xr11c6 bl6 blb6 wl11 vdd 0 bitcell
xr11c10 bl10 blb10 wl11 vdd 0 bitcell
xr11c14 bl14 blb14 wl11 vdd 0 bitcell
xr12c2 bl2 blb2 wl12 vdd 0 bitcell
xr12c6 bl6 blb6 wl12 vdd 0 bitcell
xr12c10 bl10 blb10 wl12 vdd 0 bitcell
xr12c14 bl14 blb14 wl12 vdd 0 bitcell
xr13c2 bl2 blb2 wl13 vdd 0 bitcell
xr13c6 bl6 blb6 wl13 vdd 0 bitcell
xr13c10 bl10 blb10 wl13 vdd 0 bitcell
xr13c14 bl14 blb14 wl13 vdd 0 bitcell
xr14c2 bl2 blb2 wl14 vdd 0 bitcell
xr14c6 bl6 blb6 wl14 vdd 0 bitcell
xr14c10 bl10 blb10 wl14 vdd 0 bitcell
xr14c14 bl14 blb14 wl14 vdd 0 bitcell
xr15c2 bl2 blb2 wl15 vdd 0 bitcell
xr15c6 bl6 blb6 wl15 vdd 0 bitcell
xr15c10 bl10 blb10 wl15 vdd 0 bitcell
xr15c14 bl14 blb14 wl15 vdd 0 bitcell

* PRECHARGE, MUXES AND WRITE DRIVERS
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
xmux0 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 sel0 sel1 sel2 sel3 dl0 dlb0 pch_b vdd 0 column_mux
xmux1 bl4 bl5 bl6 bl7 blb4 blb5 blb6 blb7 sel0 sel1 sel2 sel3 dl1 dlb1 pch_b vdd 0 column_mux
xmux2 bl8 bl9 bl10 bl11 blb8 blb9 blb10 blb11 sel0 sel1 sel2 sel3 dl2 dlb2 pch_b vdd 0 column_mux
xmux3 bl12 bl13 bl14 bl15 blb12 blb13 blb14 blb15 sel0 sel1 sel2 sel3 dl3 dlb3 pch_b vdd 0 column_mux
xwrite0 din_q0 wden dl0 dlb0 vdd 0 write_driver
xwrite1 din_q1 wden dl1 dlb1 vdd 0 write_driver
xwrite2 din_q2 wden dl2 dlb2 vdd 0 write_driver
xwrite3 din_q3 wden dl3 dlb3 vdd 0 write_driver

* SENSE AMPLIFIERS, TRIM AND OUTPUT LATCHES
xbias bias_en vbn vdd 0 sa_bias
xdac0 vref bias_en cal_q code0 code1 code2 code3 code4 trimp0 trimn0 vdd 0 trim_dac
xdac1 vref bias_en cal_q code5 code6 code7 code8 code9 trimp1 trimn1 vdd 0 trim_dac
xdac2 vref bias_en cal_q code10 code11 code12 code13 code14 trimp2 trimn2 vdd 0 trim_dac
xdac3 vref bias_en cal_q code15 code16 code17 code18 code19 trimp3 trimn3 vdd 0 trim_dac
xsa0 dl0 dlb0 trimp0 trimn0 vbn sae out0 out_b0 vdd 0 sense_amp
xsa1 dl1 dlb1 trimp1 trimn1 vbn sae out1 out_b1 vdd 0 sense_amp
xsa2 dl2 dlb2 trimp2 trimn2 vbn sae out2 out_b2 vdd 0 sense_amp
xsa3 dl3 dlb3 trimp3 trimn3 vbn sae out3 out_b3 vdd 0 sense_amp
xout0 out0 out_b0 dout0 vdd 0 dout_latch
xout1 out1 out_b1 dout1 vdd 0 dout_latch
xout2 out2 out_b2 dout2 vdd 0 dout_latch
xout3 out3 out_b3 dout3 vdd 0 dout_latch

* CODES
* kit buffers on the macro's supply, as inside ophel_macro behind the calibrator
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

* DOUT LOADS
* a kit flip-flop and 10 fF of wire on each output, clocked by the macro clock
xload0 load_q0 load_qn0 clk dout0 vbench vbench 0 sg13g2_dfrbp_1
xload1 load_q1 load_qn1 clk dout1 vbench vbench 0 sg13g2_dfrbp_1
xload2 load_q2 load_qn2 clk dout2 vbench vbench 0 sg13g2_dfrbp_1
xload3 load_q3 load_qn3 clk dout3 vbench vbench 0 sg13g2_dfrbp_1
xwire0 dout0 0 cparasitic c=10f
xwire1 dout1 0 cparasitic c=10f
xwire2 dout2 0 cparasitic c=10f
xwire3 dout3 0 cparasitic c=10f

* BENCH DRIVE
* kit buffers stand in for the input registers, the predecoders and the SAE_GO gate
xdrive_ce_q ce_q src_ce_q vbench 0 sg13g2_buf_1
xdrive_we_q we_q src_we_q vbench 0 sg13g2_buf_1
xdrive_cal_q cal_q src_cal_q vbench 0 sg13g2_buf_1
xdrive_sleep_q sleep_q src_sleep_q vbench 0 sg13g2_buf_1
xdrive_din_q0 din_q0 src_din_q0 vbench 0 sg13g2_buf_1
xdrive_din_q1 din_q1 src_din_q1 vbench 0 sg13g2_buf_1
xdrive_din_q2 din_q2 src_din_q2 vbench 0 sg13g2_buf_1
xdrive_din_q3 din_q3 src_din_q3 vbench 0 sg13g2_buf_1
xdrive_pa0 pa0 src_pa0 vbench 0 sg13g2_buf_1
xdrive_pa1 pa1 src_pa1 vbench 0 sg13g2_buf_1
xdrive_pa2 pa2 src_pa2 vbench 0 sg13g2_buf_1
xdrive_pa3 pa3 src_pa3 vbench 0 sg13g2_buf_1
xdrive_pb0 pb0 src_pb0 vbench 0 sg13g2_buf_1
xdrive_pb1 pb1 src_pb1 vbench 0 sg13g2_buf_1
xdrive_pb2 pb2 src_pb2 vbench 0 sg13g2_buf_1
xdrive_pb3 pb3 src_pb3 vbench 0 sg13g2_buf_1
xdrive_sel0 sel0 src_sel0 vbench 0 sg13g2_buf_1
xdrive_sel1 sel1 src_sel1 vbench 0 sg13g2_buf_1
xdrive_sel2 sel2 src_sel2 vbench 0 sg13g2_buf_1
xdrive_sel3 sel3 src_sel3 vbench 0 sg13g2_buf_1
xdrive_sae_go sae_go src_sae_go vbench 0 sg13g2_buf_1
xdrive_clk clk src_clk vbench 0 sg13g2_buf_4

.control
save clk sae wl0 wl1 dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3
save out0 out1 out2 out3 out_b0 out_b1 out_b2 out_b3 dout0 dout1 dout2 dout3
save @n.xr0c2.xmaccess_bl.nsg13_lv_nmos[ids] @n.xr0c2.xmaccess_blb.nsg13_lv_nmos[ids]
save @n.xr0c6.xmaccess_bl.nsg13_lv_nmos[ids] @n.xr0c6.xmaccess_blb.nsg13_lv_nmos[ids]
save @n.xr0c10.xmaccess_bl.nsg13_lv_nmos[ids] @n.xr0c10.xmaccess_blb.nsg13_lv_nmos[ids]
save @n.xr0c14.xmaccess_bl.nsg13_lv_nmos[ids] @n.xr0c14.xmaccess_blb.nsg13_lv_nmos[ids]
save @n.xr1c2.xmaccess_bl.nsg13_lv_nmos[ids] @n.xr1c2.xmaccess_blb.nsg13_lv_nmos[ids]
save @n.xr1c6.xmaccess_bl.nsg13_lv_nmos[ids] @n.xr1c6.xmaccess_blb.nsg13_lv_nmos[ids]
save @n.xr1c10.xmaccess_bl.nsg13_lv_nmos[ids] @n.xr1c10.xmaccess_blb.nsg13_lv_nmos[ids]
save @n.xr1c14.xmaccess_bl.nsg13_lv_nmos[ids] @n.xr1c14.xmaccess_blb.nsg13_lv_nmos[ids]
run
set wr_singlescale
set wr_vecnames
let ibl_r0c2 = @n.xr0c2.xmaccess_bl.nsg13_lv_nmos[ids]
let iblb_r0c2 = @n.xr0c2.xmaccess_blb.nsg13_lv_nmos[ids]
let ibl_r0c6 = @n.xr0c6.xmaccess_bl.nsg13_lv_nmos[ids]
let iblb_r0c6 = @n.xr0c6.xmaccess_blb.nsg13_lv_nmos[ids]
let ibl_r0c10 = @n.xr0c10.xmaccess_bl.nsg13_lv_nmos[ids]
let iblb_r0c10 = @n.xr0c10.xmaccess_blb.nsg13_lv_nmos[ids]
let ibl_r0c14 = @n.xr0c14.xmaccess_bl.nsg13_lv_nmos[ids]
let iblb_r0c14 = @n.xr0c14.xmaccess_blb.nsg13_lv_nmos[ids]
let ibl_r1c2 = @n.xr1c2.xmaccess_bl.nsg13_lv_nmos[ids]
let iblb_r1c2 = @n.xr1c2.xmaccess_blb.nsg13_lv_nmos[ids]
let ibl_r1c6 = @n.xr1c6.xmaccess_bl.nsg13_lv_nmos[ids]
let iblb_r1c6 = @n.xr1c6.xmaccess_blb.nsg13_lv_nmos[ids]
let ibl_r1c10 = @n.xr1c10.xmaccess_bl.nsg13_lv_nmos[ids]
let iblb_r1c10 = @n.xr1c10.xmaccess_blb.nsg13_lv_nmos[ids]
let ibl_r1c14 = @n.xr1c14.xmaccess_bl.nsg13_lv_nmos[ids]
let iblb_r1c14 = @n.xr1c14.xmaccess_blb.nsg13_lv_nmos[ids]
wrdata sense.txt v(clk) v(sae) v(wl0) v(wl1) v(dl0) v(dl1) v(dl2) v(dl3) v(dlb0) v(dlb1) v(dlb2) v(dlb3)
+ v(out0) v(out1) v(out2) v(out3) v(out_b0) v(out_b1) v(out_b2) v(out_b3) v(dout0) v(dout1) v(dout2) v(dout3)
+ ibl_r0c2 iblb_r0c2 ibl_r0c6 iblb_r0c6 ibl_r0c10 iblb_r0c10 ibl_r0c14 iblb_r0c14
+ ibl_r1c2 iblb_r1c2 ibl_r1c6 iblb_r1c6 ibl_r1c10 iblb_r1c10 ibl_r1c14 iblb_r1c14
.endc
.end
