* one readout channel as the extraction writes it, with wiring capacitance of known sums
* x shunt 4.99 fF (3.00 fF to ota left out), output shunt 4.99 fF, across Cf 0.99 fF,
* x to the output 0.50 fF, vcn 1.50 fF, pbias 2.30 fF
.subckt readout_channel in out vref vdc rst clamp sample nbias pbias vcn vcp vdd vss
X0 ota__a_300_60t0 rst_on in__label0xt1 vss sg13_lv_nmos ad=0.38p pd=2.76u as=0.38p ps=2.76u w=8u l=0.13u pre_layout=0
X1 x__a_200_60t0 clamp_on vdc vss sg13_lv_nmos ad=0.38p pd=2.76u as=0.38p ps=2.76u w=2u l=0.13u pre_layout=0
X2 x__a_200_60t1 sample_on out__label2xt0 vss sg13_lv_nmos ad=0.38p pd=2.76u as=0.38p ps=2.76u w=2u l=0.13u pre_layout=0
X3 in__label0xt2 ota__a_300_60t1 cap_cmim l=18.2u w=18.2u
X4 x ota__a_300_60t2 cap_cmim l=25.77u w=25.77u
X5 out__label2xt1 vss cap_cmim l=18.03u w=18.03u
Rw0 in in__label0xt1 9.7
Rw1 in__label0xt1 in__label0xt2 5.5
Rw2 ota__a_300_60t0 ota__a_300_60t1 4.9
Rw3 ota__a_300_60t1 ota__a_300_60t2 4.9
Rw4 x x__a_200_60t0 3.6
Rw5 x x__a_200_60t1 3.6
Rw6 out out__label2xt0 2.2
Rw7 out out__label2xt1 2.2
Cw0 x__a_200_60t0 vss 1.2e-15
Cw1 x__a_200_60t1 vss 0.8e-15
Cw2 vdc x__a_200_60t0 1.49f
Cw3 x__a_200_60t1 out__label2xt0 0.5e-15
Cw4 clamp_on x 1e-15
Cw5 x__a_200_60t0 ota__a_300_60t2 3e-15
Cw6 x__a_200_60t0 x__a_200_60t1 0.7e-15
Cw7 out__label2xt1 vss 3e-15
Cw8 sample_on out__label2xt0 1.49e-15
Cw9 in__label0xt1 ota__a_300_60t0 0.6e-15
Cw10 ota__a_300_60t1 in__label0xt2 0.39e-15
Cw11 in vss 2e-15
Cw12 vcn vss 1.2e-15
Cw13 pbias vcn 0.3e-15
Cw14 pbias vdd 2e-15
Rfloat0 net_57_3_71_43 0 1e15
.ends readout_channel
