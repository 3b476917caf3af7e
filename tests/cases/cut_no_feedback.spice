* a channel whose only capacitor on the input goes to vss
.subckt chan in out vdd vss
Xamp1 mid in vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xload1 mid mid vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
Xamp2 ota mid vss vss sg13_lv_nmos w=4u l=0.5u ng=1
Xload2 ota mid vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XCIN in vss cap_cmim w=5u l=5u
XCH out vss cap_cmim w=10u l=10u
.ends chan
