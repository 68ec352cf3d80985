* SHARED SENSE PATH
* Every deck of one sample includes this file before any other instance, so that ngspice draws
* the same mismatch for these devices in the calibration and in the trip runs.
xbias bias_en vbn vdd 0 sa_bias
xdac0 vref bias_en cal_q code0 code1 code2 code3 code4 trimp0 trimn0 vdd 0 trim_dac
xdac1 vref bias_en cal_q code5 code6 code7 code8 code9 trimp1 trimn1 vdd 0 trim_dac
xdac2 vref bias_en cal_q code10 code11 code12 code13 code14 trimp2 trimn2 vdd 0 trim_dac
xdac3 vref bias_en cal_q code15 code16 code17 code18 code19 trimp3 trimn3 vdd 0 trim_dac
xsa0 inp0 inn0 trimp0 trimn0 vbn sae out0 out_b0 vdd 0 sense_amp
xsa1 inp1 inn1 trimp1 trimn1 vbn sae out1 out_b1 vdd 0 sense_amp
xsa2 inp2 inn2 trimp2 trimn2 vbn sae out2 out_b2 vdd 0 sense_amp
xsa3 inp3 inn3 trimp3 trimn3 vbn sae out3 out_b3 vdd 0 sense_amp

* DATA LINES
xpre_inp0 inp0 pch_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xpre_inn0 inn0 pch_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xequal0 inp0 pch_b inn0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xline_inp0 inp0 0 cparasitic c=35f
xline_inn0 inn0 0 cparasitic c=35f
xpre_inp1 inp1 pch_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xpre_inn1 inn1 pch_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xequal1 inp1 pch_b inn1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xline_inp1 inp1 0 cparasitic c=35f
xline_inn1 inn1 0 cparasitic c=35f
xpre_inp2 inp2 pch_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xpre_inn2 inn2 pch_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xequal2 inp2 pch_b inn2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xline_inp2 inp2 0 cparasitic c=35f
xline_inn2 inn2 0 cparasitic c=35f
xpre_inp3 inp3 pch_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xpre_inn3 inn3 pch_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xequal3 inp3 pch_b inn3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xline_inp3 inp3 0 cparasitic c=35f
xline_inn3 inn3 0 cparasitic c=35f
