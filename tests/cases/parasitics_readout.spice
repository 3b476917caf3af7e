* two readout channels as the extraction writes them, with unequal wiring capacitance
*            x shunt   output shunt   across Cf
* xch1       4.80 fF   5.01 fF        0.90 fF
* xch2       5.01 fF   4.80 fF        1.01 fF
* x to the output 0.40 fF in xch1 and 0.30 fF in xch2; vcn 2.00 fF, pbias 3.00 fF
.subckt readout vdd vss ibias vref vdc in1 in2 out1 out2 rst clamp sample
X0 xch1_x__a_10_10t0 xch1_sample_on out1 vss sg13_lv_nmos ad=0.38p pd=2.76u as=0.38p ps=2.76u w=2u l=0.13u pre_layout=0
X1 xch2_x__a_90_10t0 xch2_sample_on out2 vss sg13_lv_nmos ad=0.38p pd=2.76u as=0.38p ps=2.76u w=2u l=0.13u pre_layout=0
X2 in1 xch1_ota cap_cmim l=18.2u w=18.2u
X3 xch1_x xch1_ota cap_cmim l=25.77u w=25.77u
X4 out1 vss cap_cmim l=18.03u w=18.03u
X5 in2 xch2_ota cap_cmim l=18.2u w=18.2u
X6 xch2_x xch2_ota cap_cmim l=25.77u w=25.77u
X7 out2 vss cap_cmim l=18.03u w=18.03u
Rw0 xch1_x xch1_x__a_10_10t0 3.6
Rw1 xch2_x xch2_x__a_90_10t0 3.6
Cw0 xch1_x vss 4.4e-15
Cw1 xch1_x__a_10_10t0 out1 0.4e-15
Cw2 xch1_x xch1_ota 2e-15
Cw3 out1 vss 4.61e-15
Cw4 in1 xch1_ota 0.9e-15
Cw5 xch2_x vss 4.71e-15
Cw6 xch2_x__a_90_10t0 out2 0.3e-15
Cw7 xch2_x xch2_ota 2e-15
Cw8 out2 vss 4.5e-15
Cw9 in2 xch2_ota 1.01e-15
Cw10 vcn vss 2e-15
Cw11 pbias vdd 3e-15
.ends readout
