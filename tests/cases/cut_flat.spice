* the pair of cut_channels.spice as an extractor writes it: flat, renumbered, wire resistors
.subckt pair vdd vss in1 in2 out1 out2 rst on
X0 xch1_mid NET__1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1
X1 xch1_mid xch1_mid vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
X2 xch1_ota xch1_mid vss vss sg13_lv_nmos w=4u l=0.5u ng=1
X3 xch1_ota xch1_mid vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
X4 in1 NET__2 cap_cmim w=10u l=10u
X5 in1 vss cap_cmim w=5u l=5u
X6 xch1_ota rst in1 vss sg13_lv_nmos w=1u l=0.13u ng=1
X7 xch1_ota on out1 vss sg13_lv_nmos w=1u l=0.13u ng=1
X8 out1 vss cap_cmim w=10u l=10u
X10 xch2_mid in2 vss vss sg13_lv_nmos w=2u l=0.5u ng=1
X11 xch2_mid xch2_mid vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
X12 xch2_ota xch2_mid vss vss sg13_lv_nmos w=4u l=0.5u ng=1
X13 xch2_ota xch2_mid vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
X14 in2 xch2_ota cap_cmim w=10u l=10u
X15 in2 vss cap_cmim w=5u l=5u
X16 xch2_ota rst in2 vss sg13_lv_nmos w=1u l=0.13u ng=1
X17 xch2_ota on out2 vss sg13_lv_nmos w=1u l=0.13u ng=1
X18 out2 vss cap_cmim w=10u l=10u
R0 in1 NET__1 @WIRE@
R1 NET__2 xch1_ota 25.5
R2 NET__3 0 1e15
C0 NET__1 vss 0.4f
C1 xch1_ota xch2_ota 0.02f
.ends pair
