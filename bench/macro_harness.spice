* ophel-macro between its bench supplies, VREF source and DOUT loads
.model calibrator d_cosim simulation="$ROOT/build/cosim/calibrator_cosim.so" delay=20p

* SUPPLIES
* the macro's VDD and VREF are measured; bench drivers and loads sit on vbench
vdd_macro vdd 0 {vdd}
vbench vbench 0 {vdd}
vref_bench vref_source 0 {vref}
* about 70 ohm, so the four ladders' 40 uA drop 3 mV
xvref_r vref_source vref 0 rppd w=4u l=1u b=0 m=1

* MACRO
xmacro clk rst_n ce we a0 a1 a2 a3 a4 a5 din0 din1 din2 din3 sleep dout0 dout1 dout2 dout3 ready vref vdd 0 ophel_macro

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
xwire_ready ready 0 cparasitic c=10f
