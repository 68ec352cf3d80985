* ophel-macro core at forced codes with CAL low, started from initial states
.include setup.spice
.include ophel_macro.spice
.include array.spice
.include stimuli.spice

* Newton from zero never converges on the whole core, so gmin stepping starts at once
.option noopiter

* SUPPLIES
* the macro's VDD and VREF are measured; bench drivers and loads sit on vbench
vdd_macro vdd 0 {vdd}
vbench vbench 0 {vdd}
vref_bench vref_source 0 {vref}
xvref_r vref_source vref 0 rppd w=4u l=1u b=0 m=1

* CORE
xmacro clk ce we a0 a1 a2 a3 a4 a5 din0 din1 din2 din3 sleep cal
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ dout0 dout1 dout2 dout3 vref vdd 0 ophel_macro_core

* CAL AND CODES
* kit buffers on the macro's supply, as inside ophel_macro behind the calibrator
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

.control
save clk dout0 dout1 dout2 dout3 xmacro.sae xmacro.wl0 xmacro.wl1
save xmacro.dl0 xmacro.dl1 xmacro.dl2 xmacro.dl3 xmacro.dlb0 xmacro.dlb1 xmacro.dlb2 xmacro.dlb3
save xmacro.out0 xmacro.out1 xmacro.out2 xmacro.out3
save xmacro.out_b0 xmacro.out_b1 xmacro.out_b2 xmacro.out_b3
save vdd_macro#branch vref_bench#branch
run
set wr_singlescale
set wr_vecnames
let sae = v(xmacro.sae)
let wl0 = v(xmacro.wl0)
let wl1 = v(xmacro.wl1)
let dl0 = v(xmacro.dl0)
let dl1 = v(xmacro.dl1)
let dl2 = v(xmacro.dl2)
let dl3 = v(xmacro.dl3)
let dlb0 = v(xmacro.dlb0)
let dlb1 = v(xmacro.dlb1)
let dlb2 = v(xmacro.dlb2)
let dlb3 = v(xmacro.dlb3)
let out0 = v(xmacro.out0)
let out1 = v(xmacro.out1)
let out2 = v(xmacro.out2)
let out3 = v(xmacro.out3)
let out_b0 = v(xmacro.out_b0)
let out_b1 = v(xmacro.out_b1)
let out_b2 = v(xmacro.out_b2)
let out_b3 = v(xmacro.out_b3)
let i_vdd = i(vdd_macro)
let i_vref = i(vref_bench)
wrdata read.txt v(clk) v(dout0) v(dout1) v(dout2) v(dout3) sae wl0 wl1 dl0 dl1 dl2 dl3 dlb0 dlb1 dlb2 dlb3
+ out0 out1 out2 out3 out_b0 out_b1 out_b2 out_b3 i_vdd i_vref
.endc
.end
