* the reset and clamp switches of one readout channel as the extraction writes them
* reset switch 8u as four fingers of 2u, its dummy two of 2u; clamp switch 2u, its dummy 1u
.subckt readout_channel in out vref vdc rst clamp sample nbias pbias vcn vcp vdd vss
X0 rst_b__a_20_10t0 rst__label4xt0 vss__label12xt0 vss__label12xt0 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 rst_b__a_20_10t1 rst__label4xt1 vdd__label11xt0 vdd__label11xt0 sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X2 rst_on__a_60_10t0 rst_b__a_20_10t2 vss__label12xt1 vss__label12xt0 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X3 rst_on__a_60_10t1 rst_b__a_20_10t3 vdd__label11xt1 vdd__label11xt0 sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X4 ota__a_300_60t0 rst_on__a_60_10t2 in__label0xt1 vss__label12xt2 sg13_lv_nmos ad=0.38p pd=2.76u as=0.38p ps=2.76u w=2u l=0.13u pre_layout=0
X5 in__label0xt1 rst_on__a_60_10t2 ota__a_300_60t1 vss__label12xt2 sg13_lv_nmos ad=0.38p pd=2.76u as=0.38p ps=2.76u w=2u l=0.13u pre_layout=0
X6 ota__a_300_60t1 rst_on__a_60_10t3 in__label0xt2 vss__label12xt2 sg13_lv_nmos ad=0.38p pd=2.76u as=0.38p ps=2.76u w=2u l=0.13u pre_layout=0
X7 in__label0xt2 rst_on__a_60_10t3 ota__a_300_60t2 vss__label12xt2 sg13_lv_nmos ad=0.38p pd=2.76u as=0.38p ps=2.76u w=2u l=0.13u pre_layout=0
X8 in__label0xt3 rst_b__a_20_10t4 in__label0xt4 vss__label12xt2 sg13_lv_nmos ad=0.38p pd=2.76u as=0.38p ps=2.76u w=2u l=0.13u pre_layout=0
X9 in__label0xt4 rst_b__a_20_10t4 in__label0xt5 vss__label12xt2 sg13_lv_nmos ad=0.38p pd=2.76u as=0.38p ps=2.76u w=2u l=0.13u pre_layout=0
X10 x__a_200_60t0 clamp_on vdc__label3xt0 vss__label12xt3 sg13_lv_nmos ad=0.38p pd=2.76u as=0.38p ps=2.76u w=2u l=0.13u pre_layout=0
X11 x__a_200_60t1 clamp_b x__a_200_60t1 vss__label12xt3 sg13_lv_nmos ad=0.19p pd=1.76u as=0.19p ps=1.76u w=1u l=0.13u pre_layout=0
X12 clamp_b clamp vss__label12xt4 vss__label12xt0 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X13 clamp_on clamp_b vss__label12xt5 vss__label12xt0 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X14 x__a_200_60t2 sample_on out vss__label12xt3 sg13_lv_nmos ad=0.38p pd=2.76u as=0.38p ps=2.76u w=2u l=0.13u pre_layout=0
X15 in__label0xt6 ota__a_300_60t3 cap_cmim l=18.2u w=18.2u
X16 x__a_200_60t3 ota__a_300_60t4 cap_cmim l=25.77u w=25.77u
Rw0 in in__label0xt1 9.7
Rw1 in__label0xt1 in__label0xt2 5.5
Rw2 in__label0xt2 in__label0xt3 5.5
Rw3 in__label0xt3 in__label0xt4 2.1
Rw4 in__label0xt4 in__label0xt5 2.1
Rw5 in in__label0xt6 3.8
Rw6 ota__a_300_60t0 ota__a_300_60t1 4.9
Rw7 ota__a_300_60t1 ota__a_300_60t2 4.9
Rw8 x__a_200_60t0 x__a_200_60t1 3.6
Rw9 rst_b__a_20_10t0 rst_b__a_20_10t4 77.2
Cw0 in__label0xt3 vss 1.1f
Cw1 x__a_200_60t1 vss 0.7f
Rfloat0 net_9_1_4_2 0 1e15
.ends readout_channel
