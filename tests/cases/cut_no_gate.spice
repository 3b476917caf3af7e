* a channel with its feedback capacitor but no gate on the input
.subckt chan in out vdd vss
Xamp1 mid vdd vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xload1 mid mid vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
Xamp2 ota mid vss vss sg13_lv_nmos w=4u l=0.5u ng=1
Xload2 ota mid vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XCF in ota cap_cmim w=10u l=10u
XRST ota vdd in vss sg13_lv_nmos w=1u l=0.13u ng=1
XCH out vss cap_cmim w=10u l=10u
.ends chan
