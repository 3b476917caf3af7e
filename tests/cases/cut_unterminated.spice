* a channel whose .ends was lost at the end of the file
.subckt pair vdd vss in1 out1
Xch1 in1 out1 vdd vss chan
.ends pair

.subckt chan in out vdd vss
Xamp1 mid in vss vss sg13_lv_nmos w=2u l=0.5u ng=1
Xload1 mid mid vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XCF in mid cap_cmim w=10u l=10u
