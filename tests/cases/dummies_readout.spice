* the reset and clamp switches of a two-channel readout as the extraction writes them
* xch1: reset switch 8u as two fingers of 4u, its dummy two fingers of 2u; clamp switch 2u, its dummy two of 0.5u
* xch2: reset switch 8u as one device, its dummy 4u gated through a wire piece; clamp switch two of 1u, its dummy 1u
.subckt readout vdd vss ibias vref vdc in1 in2 out1 out2 rst clamp sample
X0 xch1_rst_b__a_120_40t0 rst__label9xt3 vss__label1xt4 vss__label1xt0 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 xch1_rst_b__a_120_40t1 rst__label9xt4 vdd__label0xt2 vdd__label0xt1 sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X2 xch1_rst_on__a_160_40t0 xch1_rst_b__a_120_40t2 vss__label1xt5 vss__label1xt0 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X3 xch1_rst_on__a_160_40t1 xch1_rst_b__a_120_40t3 vdd__label0xt3 vdd__label0xt1 sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X4 xch1_clamp_b__a_220_40t0 clamp__label10xt1 vss__label1xt6 vss__label1xt0 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X5 xch1_clamp_b__a_220_40t1 clamp__label10xt2 vdd__label0xt4 vdd__label0xt1 sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X6 xch1_clamp_on__a_260_40t0 xch1_clamp_b__a_220_40t2 vss__label1xt7 vss__label1xt0 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X7 xch1_clamp_on__a_260_40t1 xch1_clamp_b__a_220_40t3 vdd__label0xt5 vdd__label0xt1 sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X8 xch1_ota__a_400_90t0 xch1_rst_on__a_160_40t2 in1__label3xt2 vss__label1xt8 sg13_lv_nmos ad=0.76p pd=4.76u as=0.76p ps=4.76u w=4u l=0.13u pre_layout=0
X9 in1__label3xt5 xch1_rst_on__a_160_40t3 xch1_ota__a_400_90t1 vss__label1xt8 sg13_lv_nmos ad=0.76p pd=4.76u as=0.76p ps=4.76u w=4u l=0.13u pre_layout=0
X10 in1__label3xt6 xch1_rst_b__a_120_40t4 in1__label3xt7 vss__label1xt8 sg13_lv_nmos ad=0.38p pd=2.76u as=0.38p ps=2.76u w=2u l=0.13u pre_layout=0
X11 in1__label3xt7 xch1_rst_b__a_120_40t5 in1__label3xt8 vss__label1xt8 sg13_lv_nmos ad=0.38p pd=2.76u as=0.38p ps=2.76u w=2u l=0.13u pre_layout=0
X12 xch1_x__a_300_70t0 xch1_clamp_on__a_260_40t2 vdc__label4xt1 vss__label1xt9 sg13_lv_nmos ad=0.38p pd=2.76u as=0.38p ps=2.76u w=2u l=0.13u pre_layout=0
X13 xch1_x__a_300_70t1 xch1_clamp_b__a_220_40t4 xch1_x__a_300_70t2 vss__label1xt9 sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
X14 xch1_x__a_300_70t2 xch1_clamp_b__a_220_40t5 xch1_x__a_300_70t3 vss__label1xt9 sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
X15 xch1_x__a_300_70t4 xch1_sample_on out1__label5xt0 vss__label1xt9 sg13_lv_nmos ad=0.38p pd=2.76u as=0.38p ps=2.76u w=2u l=0.13u pre_layout=0
X16 xch1_f1 in1__label3xt9 xch1_tail vdd__label0xt6 sg13_lv_pmos ad=1.88p pd=10.7u as=1.88p ps=10.7u w=9.92u l=1u pre_layout=0
X17 xch1_ota__a_400_90t2 xch1_v1 vss__label1xt10 vss__label1xt0 sg13_lv_nmos ad=1.2p pd=7u as=1.2p ps=7u w=6.32u l=1u pre_layout=0
X18 in1__label3xt10 xch1_ota__a_400_90t3 cap_cmim l=18.2u w=18.2u
X19 xch1_x__a_300_70t5 xch1_ota__a_400_90t4 cap_cmim l=25.77u w=25.77u
X20 out1__label5xt1 vss__label1xt11 cap_cmim l=18.03u w=18.03u
X21 xch2_rst_b__a_120_940t0 rst__label9xt5 vss__label1xt12 vss__label1xt0 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X22 xch2_rst_b__a_120_940t1 rst__label9xt6 vdd__label0xt7 vdd__label0xt1 sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X23 xch2_rst_on__a_160_940t0 xch2_rst_b__a_120_940t2 vss__label1xt13 vss__label1xt0 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X24 xch2_rst_on__a_160_940t1 xch2_rst_b__a_120_940t3 vdd__label0xt8 vdd__label0xt1 sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X25 xch2_clamp_b__a_220_940t0 clamp__label10xt3 vss__label1xt14 vss__label1xt0 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X26 xch2_clamp_b__a_220_940t1 clamp__label10xt4 vdd__label0xt9 vdd__label0xt1 sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X27 xch2_clamp_on__a_260_940t0 xch2_clamp_b__a_220_940t2 vss__label1xt15 vss__label1xt0 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X28 xch2_clamp_on__a_260_940t1 xch2_clamp_b__a_220_940t3 vdd__label0xt10 vdd__label0xt1 sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X29 in2__label6xt1 xch2_rst_on__a_160_940t2 xch2_ota__a_400_990t0 vss__label1xt16 sg13_lv_nmos ad=1.52p pd=8.76u as=1.52p ps=8.76u w=8u l=0.13u pre_layout=0
X30 in2__label6xt2 net_131_7_942_3 in2__label6xt3 vss__label1xt16 sg13_lv_nmos ad=0.76p pd=4.76u as=0.76p ps=4.76u w=4u l=0.13u pre_layout=0
X31 vdc__label4xt2 xch2_clamp_on__a_260_940t2 xch2_x__a_300_970t0 vss__label1xt17 sg13_lv_nmos ad=0.19p pd=1.76u as=0.19p ps=1.76u w=1u l=0.13u pre_layout=0
X32 xch2_x__a_300_970t1 xch2_clamp_on__a_260_940t3 vdc__label4xt3 vss__label1xt17 sg13_lv_nmos ad=0.19p pd=1.76u as=0.19p ps=1.76u w=1u l=0.13u pre_layout=0
X33 xch2_x__a_300_970t2 xch2_clamp_b__a_220_940t4 xch2_x__a_300_970t2 vss__label1xt17 sg13_lv_nmos ad=0.19p pd=1.76u as=0.19p ps=1.76u w=1u l=0.13u pre_layout=0
X34 xch2_x__a_300_970t3 xch2_sample_on out2__label7xt0 vss__label1xt17 sg13_lv_nmos ad=0.38p pd=2.76u as=0.38p ps=2.76u w=2u l=0.13u pre_layout=0
X35 xch2_f1 in2__label6xt4 xch2_tail vdd__label0xt11 sg13_lv_pmos ad=1.88p pd=10.7u as=1.88p ps=10.7u w=9.92u l=1u pre_layout=0
X36 xch2_ota__a_400_990t1 xch2_v1 vss__label1xt18 vss__label1xt0 sg13_lv_nmos ad=1.2p pd=7u as=1.2p ps=7u w=6.32u l=1u pre_layout=0
X37 in2__label6xt5 xch2_ota__a_400_990t2 cap_cmim l=18.2u w=18.2u
X38 xch2_x__a_300_970t4 xch2_ota__a_400_990t3 cap_cmim l=25.77u w=25.77u
X39 out2__label7xt1 vss__label1xt19 cap_cmim l=18.03u w=18.03u
Rw0 in1 in1__label3xt2 12.4
Rw1 in1__label3xt2 in1__label3xt5 8.31
Rw2 in1__label3xt5 in1__label3xt6 6.02
Rw3 in1__label3xt6 in1__label3xt7 3.5
Rw4 in1__label3xt7 in1__label3xt8 3.5
Rw5 in1 in1__label3xt9 20.7
Rw6 in1 in1__label3xt10 4.11
Rw7 xch1_ota__a_400_90t0 xch1_ota__a_400_90t1 5.2
Rw8 xch1_ota__a_400_90t1 xch1_ota__a_400_90t2 31.9
Rw9 xch1_ota__a_400_90t2 xch1_ota__a_400_90t3 2.2
Rw10 xch1_ota__a_400_90t3 xch1_ota__a_400_90t4 2.9
Rw11 xch1_x__a_300_70t0 xch1_x__a_300_70t1 4.4
Rw12 xch1_x__a_300_70t1 xch1_x__a_300_70t2 3.1
Rw13 xch1_x__a_300_70t2 xch1_x__a_300_70t3 3.1
Rw14 xch1_x__a_300_70t3 xch1_x__a_300_70t4 7.8
Rw15 xch1_x__a_300_70t4 xch1_x__a_300_70t5 1.6
Rw16 xch1_rst_b__a_120_40t0 xch1_rst_b__a_120_40t4 88.2
Rw17 xch1_rst_b__a_120_40t4 xch1_rst_b__a_120_40t5 11.9
Rw18 xch1_rst_on__a_160_40t0 xch1_rst_on__a_160_40t2 71.5
Rw19 xch1_clamp_b__a_220_40t0 xch1_clamp_b__a_220_40t4 64.3
Rw20 xch1_clamp_on__a_260_40t0 xch1_clamp_on__a_260_40t2 52.7
Rw21 xch2_rst_b__a_120_940t0 net_131_7_942_3 90.1
Rw22 in2 in2__label6xt1 12.4
Rw23 in2__label6xt1 in2__label6xt2 6.6
Rw24 in2__label6xt2 in2__label6xt3 4.2
Rw25 xch2_ota__a_400_990t0 xch2_ota__a_400_990t1 35.1
Rw26 xch2_x__a_300_970t0 xch2_x__a_300_970t1 4.4
Rw27 xch2_x__a_300_970t1 xch2_x__a_300_970t2 3.3
Rw28 vdc vdc__label4xt1 40.2
Rw29 vdc__label4xt1 vdc__label4xt2 515.6
Rw30 vss vss__label1xt0 0.82
Rw31 vdd vdd__label0xt1 0.79
Cw0 in1__label3xt2 vss 1.92e-15
Cw1 in1__label3xt8 xch1_ota__a_400_90t1 0.31f
Cw2 xch1_x__a_300_70t1 vss 0.84f
Cw3 xch1_rst_b__a_120_40t4 in1__label3xt7 0.12f
Cw4 in2__label6xt2 vss 1.87e-15
Cw5 net_131_7_942_3 in2__label6xt3 0.11f
Cw6 xch2_x__a_300_970t2 vss 0.8f
Cw7 xch1_x__a_300_70t4 xch2_x__a_300_970t3 0.02f
Rfloat0 net_57_3_90_86 0 1e15
.ends readout
