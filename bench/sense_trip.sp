* sense amplifiers at forced codes, data lines precharged, released and lowered by cell currents
.include setup.spice
.include sense_path.spice
.include cell_current.spice
.include stimuli.spice

* OUTPUT LOADS
xout0 out0 out_b0 dout0 vdd 0 dout_latch
xout1 out1 out_b1 dout1 vdd 0 dout_latch
xout2 out2 out_b2 dout2 vdd 0 dout_latch
xout3 out3 out_b3 dout3 vdd 0 dout_latch
xwire0 dout0 0 cparasitic c=10f
xwire1 dout1 0 cparasitic c=10f
xwire2 dout2 0 cparasitic c=10f
xwire3 dout3 0 cparasitic c=10f

* BENCH DRIVE
vdd_sense vdd 0 {vdd}
vbench vbench 0 {vdd}
vref_bench vref_source 0 {vref}
xvref_r vref_source vref 0 rppd w=4u l=1u b=0 m=1
vs_enable src_enable 0 {vdd}
xdrive_enable bias_en src_enable vbench 0 sg13g2_buf_1
vs_cal src_cal 0 0
xdrive_cal cal_q src_cal vbench 0 sg13g2_buf_1
xdrive_pch pch_b src_pch vbench 0 sg13g2_buf_4
xdrive_sae_go sae_go src_sae_go vbench 0 sg13g2_buf_1
xsae_delay sae_go sae vdd 0 sae_delay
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

.control
save time sae inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 out0 out_b0 out1 out_b1 out2 out_b2 out3 out_b3
+ xsa0.fire xsa0.lat_p xsa0.lat_n xsa1.fire xsa1.lat_p xsa1.lat_n xsa2.fire xsa2.lat_p xsa2.lat_n
+ xsa3.fire xsa3.lat_p xsa3.lat_n
run
set wr_singlescale
set wr_vecnames
wrdata trip.txt v(sae) v(inp0) v(inn0) v(inp1) v(inn1) v(inp2) v(inn2) v(inp3) v(inn3) v(out0) v(out_b0)
+ v(out1) v(out_b1) v(out2) v(out_b2) v(out3) v(out_b3) v(xsa0.fire) v(xsa0.lat_p) v(xsa0.lat_n)
+ v(xsa1.fire) v(xsa1.lat_p) v(xsa1.lat_n) v(xsa2.fire) v(xsa2.lat_p) v(xsa2.lat_n) v(xsa3.fire)
+ v(xsa3.lat_p) v(xsa3.lat_n)
.endc
.end
