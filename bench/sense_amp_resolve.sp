* sense_amp: resolve time at +8 mV and -8 mV of differential input

* SUPPLIES AND TRIM
vdd vdd 0 {vdd}
vtrim trim_source 0 0.9

* SENSE ENABLE
vsae_go sae_go 0 pulse(0 {vdd} 0.5n 50p 50p 2n 5n)

* AMPLIFIER A, INP 8 MV ABOVE INN
* VBN from the same resistor, diodes and MIM capacitor as sa_bias, so the bench holds no
* other cell
vinp_a inp_source_a 0 {vdd}
vinn_a inn_source_a 0 {vdd-8m}
xrinp_a inp_source_a inp_a 0 rppd w=1u l=2u b=0 m=1
xrinn_a inn_source_a inn_a 0 rppd w=1u l=2u b=0 m=1
xcinp_a inp_a 0 cparasitic c=25f
xcinn_a inn_a 0 cparasitic c=25f
xrtrimp_a trim_source trimp_a 0 rppd w=1u l=2u b=0 m=1
xrtrimn_a trim_source trimn_a 0 rppd w=1u l=2u b=0 m=1
xrbias_a vdd vbn_a 0 rppd w=0.5u l=160u b=0 m=1
xmdiode0_a vbn_a vbn_a 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xmdiode1_a vbn_a vbn_a 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xcvbn_a vbn_a 0 cap_cmim w=8u l=8u m=1
xsae_a sae_a sae_go vdd 0 sg13g2_buf_4
xdut_a inp_a inn_a trimp_a trimn_a vbn_a sae_a out_a out_b_a vdd 0 sense_amp
xload_out_a load_out_a out_a vdd 0 sg13g2_inv_1
xload_out_b_a load_out_b_a out_b_a vdd 0 sg13g2_inv_1

* AMPLIFIER B, INP 8 MV BELOW INN
vinp_b inp_source_b 0 {vdd-8m}
vinn_b inn_source_b 0 {vdd}
xrinp_b inp_source_b inp_b 0 rppd w=1u l=2u b=0 m=1
xrinn_b inn_source_b inn_b 0 rppd w=1u l=2u b=0 m=1
xcinp_b inp_b 0 cparasitic c=25f
xcinn_b inn_b 0 cparasitic c=25f
xrtrimp_b trim_source trimp_b 0 rppd w=1u l=2u b=0 m=1
xrtrimn_b trim_source trimn_b 0 rppd w=1u l=2u b=0 m=1
xrbias_b vdd vbn_b 0 rppd w=0.5u l=160u b=0 m=1
xmdiode0_b vbn_b vbn_b 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xmdiode1_b vbn_b vbn_b 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xcvbn_b vbn_b 0 cap_cmim w=8u l=8u m=1
xsae_b sae_b sae_go vdd 0 sg13g2_buf_4
xdut_b inp_b inn_b trimp_b trimn_b vbn_b sae_b out_b out_b_b vdd 0 sense_amp
xload_out_b load_out_b out_b vdd 0 sg13g2_inv_1
xload_out_b_b load_out_b_b out_b_b vdd 0 sg13g2_inv_1

* RESOLVE TIME
* SAE at 50 % to the expected output at 90 % of VDD. An amplifier that resolves the wrong way
* leaves its measure unset, which voids the run.
.tran 2p 2.5n
.meas tran sae_a_rise when v(sae_a)={vdd/2} rise=1
.meas tran out_a_rise when v(out_a)={0.9*vdd} rise=1
.meas tran sae_b_rise when v(sae_b)={vdd/2} rise=1
.meas tran out_b_b_rise when v(out_b_b)={0.9*vdd} rise=1
.meas tran resolve_ps param='max(out_a_rise-sae_a_rise, out_b_b_rise-sae_b_rise)*1e12'
.end
