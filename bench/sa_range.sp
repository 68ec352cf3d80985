* sense amplifiers at fixed codes for the trim range, with bench probes of their input and tail devices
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

* PROBES
* Extraction renumbers the drawn amplifier's devices, so Vth and the tail current are read from
* bench copies of those devices on copies of their terminal voltages. The tail copies sit at
* 0.3 V of drain, one on VBN and one on VBN held at its value before SAE.
vbn_hold vbn_ref 0 {vbn_settled}
vprobe_tail_drain tail_drain 0 0.3
bprobe_vbn vbn_copy 0 v=v(vbn)
xprobe_tail tail_drain vbn_copy 0 0 sg13_lv_nmos w=7u l=0.5u ng=7 m=1
xprobe_tail_ref tail_drain vbn_ref 0 0 sg13_lv_nmos w=7u l=0.5u ng=7 m=1
bprobe_d_main_p0 d_main_p0 0 v=v(xsa0.drain_p)
bprobe_g_main_p0 g_main_p0 0 v=v(inp0)
bprobe_s_main_p0 s_main_p0 0 v=v(xsa0.src_main)
xprobe_main_p0 d_main_p0 g_main_p0 s_main_p0 0 sg13_lv_nmos w=5u l=0.5u ng=2 m=1
bprobe_d_main_n0 d_main_n0 0 v=v(xsa0.drain_n)
bprobe_g_main_n0 g_main_n0 0 v=v(inn0)
bprobe_s_main_n0 s_main_n0 0 v=v(xsa0.src_main)
xprobe_main_n0 d_main_n0 g_main_n0 s_main_n0 0 sg13_lv_nmos w=5u l=0.5u ng=2 m=1
bprobe_d_aux_p0 d_aux_p0 0 v=v(xsa0.drain_p)
bprobe_g_aux_p0 g_aux_p0 0 v=v(trimp0)
bprobe_s_aux_p0 s_aux_p0 0 v=v(xsa0.src_aux)
xprobe_aux_p0 d_aux_p0 g_aux_p0 s_aux_p0 0 sg13_lv_nmos w=2.5u l=0.5u ng=1 m=1
bprobe_d_aux_n0 d_aux_n0 0 v=v(xsa0.drain_n)
bprobe_g_aux_n0 g_aux_n0 0 v=v(trimn0)
bprobe_s_aux_n0 s_aux_n0 0 v=v(xsa0.src_aux)
xprobe_aux_n0 d_aux_n0 g_aux_n0 s_aux_n0 0 sg13_lv_nmos w=2.5u l=0.5u ng=1 m=1
bprobe_d_main_p1 d_main_p1 0 v=v(xsa1.drain_p)
bprobe_g_main_p1 g_main_p1 0 v=v(inp1)
bprobe_s_main_p1 s_main_p1 0 v=v(xsa1.src_main)
xprobe_main_p1 d_main_p1 g_main_p1 s_main_p1 0 sg13_lv_nmos w=5u l=0.5u ng=2 m=1
bprobe_d_main_n1 d_main_n1 0 v=v(xsa1.drain_n)
bprobe_g_main_n1 g_main_n1 0 v=v(inn1)
bprobe_s_main_n1 s_main_n1 0 v=v(xsa1.src_main)
xprobe_main_n1 d_main_n1 g_main_n1 s_main_n1 0 sg13_lv_nmos w=5u l=0.5u ng=2 m=1
bprobe_d_aux_p1 d_aux_p1 0 v=v(xsa1.drain_p)
bprobe_g_aux_p1 g_aux_p1 0 v=v(trimp1)
bprobe_s_aux_p1 s_aux_p1 0 v=v(xsa1.src_aux)
xprobe_aux_p1 d_aux_p1 g_aux_p1 s_aux_p1 0 sg13_lv_nmos w=2.5u l=0.5u ng=1 m=1
bprobe_d_aux_n1 d_aux_n1 0 v=v(xsa1.drain_n)
bprobe_g_aux_n1 g_aux_n1 0 v=v(trimn1)
bprobe_s_aux_n1 s_aux_n1 0 v=v(xsa1.src_aux)
xprobe_aux_n1 d_aux_n1 g_aux_n1 s_aux_n1 0 sg13_lv_nmos w=2.5u l=0.5u ng=1 m=1
bprobe_d_main_p3 d_main_p3 0 v=v(xsa3.drain_p)
bprobe_g_main_p3 g_main_p3 0 v=v(inp3)
bprobe_s_main_p3 s_main_p3 0 v=v(xsa3.src_main)
xprobe_main_p3 d_main_p3 g_main_p3 s_main_p3 0 sg13_lv_nmos w=5u l=0.5u ng=2 m=1
bprobe_d_main_n3 d_main_n3 0 v=v(xsa3.drain_n)
bprobe_g_main_n3 g_main_n3 0 v=v(inn3)
bprobe_s_main_n3 s_main_n3 0 v=v(xsa3.src_main)
xprobe_main_n3 d_main_n3 g_main_n3 s_main_n3 0 sg13_lv_nmos w=5u l=0.5u ng=2 m=1
bprobe_d_aux_p3 d_aux_p3 0 v=v(xsa3.drain_p)
bprobe_g_aux_p3 g_aux_p3 0 v=v(trimp3)
bprobe_s_aux_p3 s_aux_p3 0 v=v(xsa3.src_aux)
xprobe_aux_p3 d_aux_p3 g_aux_p3 s_aux_p3 0 sg13_lv_nmos w=2.5u l=0.5u ng=1 m=1
bprobe_d_aux_n3 d_aux_n3 0 v=v(xsa3.drain_n)
bprobe_g_aux_n3 g_aux_n3 0 v=v(trimn3)
bprobe_s_aux_n3 s_aux_n3 0 v=v(xsa3.src_aux)
xprobe_aux_n3 d_aux_n3 g_aux_n3 s_aux_n3 0 sg13_lv_nmos w=2.5u l=0.5u ng=1 m=1

.control
save time sae vbn inp0 inn0 out0 out_b0 trimp0 trimn0 inp1 inn1 out1 out_b1 trimp1 trimn1 inp2 inn2
+ out2 out_b2 trimp2 trimn2 inp3 inn3 out3 out_b3 trimp3 trimn3 xsa0.fire xsa0.sharp2 xsa0.drain_p
+ xsa0.drain_n xsa1.fire xsa1.sharp2 xsa1.drain_p xsa1.drain_n xsa2.fire xsa2.sharp2 xsa2.drain_p
+ xsa2.drain_n xsa3.fire xsa3.sharp2 xsa3.drain_p xsa3.drain_n xsa0.lat_p xsa0.lat_n xsa1.lat_p xsa1.lat_n xsa2.lat_p xsa2.lat_n xsa3.lat_p xsa3.lat_n
+ @n.xprobe_main_p0.nsg13_lv_nmos[vth] @n.xprobe_main_n0.nsg13_lv_nmos[vth]
+ @n.xprobe_aux_p0.nsg13_lv_nmos[vth] @n.xprobe_aux_n0.nsg13_lv_nmos[vth]
+ @n.xprobe_main_p1.nsg13_lv_nmos[vth] @n.xprobe_main_n1.nsg13_lv_nmos[vth]
+ @n.xprobe_aux_p1.nsg13_lv_nmos[vth] @n.xprobe_aux_n1.nsg13_lv_nmos[vth]
+ @n.xprobe_main_p3.nsg13_lv_nmos[vth] @n.xprobe_main_n3.nsg13_lv_nmos[vth]
+ @n.xprobe_aux_p3.nsg13_lv_nmos[vth] @n.xprobe_aux_n3.nsg13_lv_nmos[vth]
+ @n.xprobe_tail.nsg13_lv_nmos[ids] @n.xprobe_tail_ref.nsg13_lv_nmos[ids]
run
set wr_singlescale
set wr_vecnames
wrdata range.txt v(sae) v(vbn) v(inp0) v(inn0) v(out0) v(out_b0) v(trimp0) v(trimn0) v(inp1) v(inn1)
+ v(out1) v(out_b1) v(trimp1) v(trimn1) v(inp2) v(inn2) v(out2) v(out_b2) v(trimp2) v(trimn2) v(inp3)
+ v(inn3) v(out3) v(out_b3) v(trimp3) v(trimn3) v(xsa0.fire) v(xsa0.sharp2) v(xsa0.drain_p)
+ v(xsa0.drain_n) v(xsa1.fire) v(xsa1.sharp2) v(xsa1.drain_p) v(xsa1.drain_n) v(xsa2.fire)
+ v(xsa2.sharp2) v(xsa2.drain_p) v(xsa2.drain_n) v(xsa3.fire) v(xsa3.sharp2) v(xsa3.drain_p)
+ v(xsa3.drain_n) v(xsa0.lat_p) v(xsa0.lat_n) v(xsa1.lat_p) v(xsa1.lat_n)
+ v(xsa2.lat_p) v(xsa2.lat_n) v(xsa3.lat_p) v(xsa3.lat_n) @n.xprobe_main_p0.nsg13_lv_nmos[vth]
+ @n.xprobe_main_n0.nsg13_lv_nmos[vth] @n.xprobe_aux_p0.nsg13_lv_nmos[vth]
+ @n.xprobe_aux_n0.nsg13_lv_nmos[vth] @n.xprobe_main_p1.nsg13_lv_nmos[vth]
+ @n.xprobe_main_n1.nsg13_lv_nmos[vth] @n.xprobe_aux_p1.nsg13_lv_nmos[vth]
+ @n.xprobe_aux_n1.nsg13_lv_nmos[vth] @n.xprobe_main_p3.nsg13_lv_nmos[vth]
+ @n.xprobe_main_n3.nsg13_lv_nmos[vth] @n.xprobe_aux_p3.nsg13_lv_nmos[vth]
+ @n.xprobe_aux_n3.nsg13_lv_nmos[vth] @n.xprobe_tail.nsg13_lv_nmos[ids]
+ @n.xprobe_tail_ref.nsg13_lv_nmos[ids]
.endc
.end
