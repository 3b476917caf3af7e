* two small integrator channels for the cut tests
.SUBCKT chan in out rst on vdd vss
* first stage, gate on the input
XAMP1 mid in vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xload1 mid mid vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
Xamp2 ota mid vss vss sg13_lv_nmos w=4u l=0.5u ng=1
Xload2 ota mid vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XCF in ota cap_cmim
+ w=10u l=10u
XCIN in vss cap_cmim w=5u l=5u
XRST ota rst in vss sg13_lv_nmos w=1u l=0.13u ng=1
XSW ota on out vss sg13_lv_nmos w=1u l=0.13u ng=1
XCH out vss cap_cmim w=10u l=10u
.ENDS chan

.subckt pair vdd vss in1 in2 out1 out2 rst on
Xch1 in1 out1 rst on vdd vss chan
Xch2 in2 out2 rst on vdd vss chan
Rtie rst rst_far 10
.ends pair
