* readout_ota: two-stage Miller OTA
* written by habsize netlist from design/readout_ota.sizes.json; edit the sizes, not this file
.subckt readout_ota inn inp out ibias vdd vss
XMNB1a ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2
XMNB2a pbias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2
XMPBa pbias pbias vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMPTa tail pbias vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMPTb tail pbias vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMPTc tail pbias vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMP1a d1 inn tail vdd sg13_lv_pmos w=10u l=0.5u ng=2
XMP1b d1 inn tail vdd sg13_lv_pmos w=10u l=0.5u ng=2
XMP2a v1 inp tail vdd sg13_lv_pmos w=10u l=0.5u ng=2
XMP2b v1 inp tail vdd sg13_lv_pmos w=10u l=0.5u ng=2
XMN3a d1 d1 vss vss sg13_lv_nmos w=4u l=1u ng=2
XMN4a v1 d1 vss vss sg13_lv_nmos w=4u l=1u ng=2
XMN5a out v1 vss vss sg13_lv_nmos w=4u l=1u ng=2
XMN5b out v1 vss vss sg13_lv_nmos w=4u l=1u ng=2
XMN5c out v1 vss vss sg13_lv_nmos w=4u l=1u ng=2
XMN5d out v1 vss vss sg13_lv_nmos w=4u l=1u ng=2
XMN5e out v1 vss vss sg13_lv_nmos w=4u l=1u ng=2
XMN5f out v1 vss vss sg13_lv_nmos w=4u l=1u ng=2
XMN5g out v1 vss vss sg13_lv_nmos w=4u l=1u ng=2
XMN5h out v1 vss vss sg13_lv_nmos w=4u l=1u ng=2
XMN5i out v1 vss vss sg13_lv_nmos w=4u l=1u ng=2
XMN5j out v1 vss vss sg13_lv_nmos w=4u l=1u ng=2
XMP6a out pbias vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMP6b out pbias vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMP6c out pbias vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMP6d out pbias vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMP6e out pbias vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMP6f out pbias vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMP6g out pbias vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMP6h out pbias vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMP6i out pbias vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMP6j out pbias vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMP6k out pbias vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMP6l out pbias vdd vdd sg13_lv_pmos w=25u l=0.5u ng=5
XMPDa vdd vdd vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
XMPDb vdd vdd vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
XRZ v1 mid vss rppd w=1u l=16u b=0
XCM mid out cap_cmim w=21.6u l=21.6u
.ends readout_ota
