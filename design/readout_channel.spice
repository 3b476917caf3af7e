* readout_channel: charge integrator, clamp and sample of one readout channel
* written by habsize size from specs/readout.tcl; edit the spec, not this file
.subckt readout_ota_core inn inp out nbias pbias vcn vcp vdd vss
XMPTa tail pbias vdd vdd sg13_lv_pmos w=23u l=0.5u ng=5
XMPTb tail pbias vdd vdd sg13_lv_pmos w=23u l=0.5u ng=5
XMPTc tail pbias vdd vdd sg13_lv_pmos w=23u l=0.5u ng=5
XMPTd tail pbias vdd vdd sg13_lv_pmos w=23u l=0.5u ng=5
XMPTe tail pbias vdd vdd sg13_lv_pmos w=23u l=0.5u ng=5
XMP1a f1 inn tail vdd sg13_lv_pmos w=9.92u l=1u ng=2
XMP1b f1 inn tail vdd sg13_lv_pmos w=9.92u l=1u ng=2
XMP1c f1 inn tail vdd sg13_lv_pmos w=9.92u l=1u ng=2
XMP1d f1 inn tail vdd sg13_lv_pmos w=9.92u l=1u ng=2
XMP2a f2 inp tail vdd sg13_lv_pmos w=9.92u l=1u ng=2
XMP2b f2 inp tail vdd sg13_lv_pmos w=9.92u l=1u ng=2
XMP2c f2 inp tail vdd sg13_lv_pmos w=9.92u l=1u ng=2
XMP2d f2 inp tail vdd sg13_lv_pmos w=9.92u l=1u ng=2
XMNS1a f1 nbias vss vss sg13_lv_nmos w=41.1u l=3u ng=6
XMNS1b f1 nbias vss vss sg13_lv_nmos w=41.1u l=3u ng=6
XMNS1c f1 nbias vss vss sg13_lv_nmos w=41.1u l=3u ng=6
XMNS1d f1 nbias vss vss sg13_lv_nmos w=41.1u l=3u ng=6
XMNS2a f2 nbias vss vss sg13_lv_nmos w=41.1u l=3u ng=6
XMNS2b f2 nbias vss vss sg13_lv_nmos w=41.1u l=3u ng=6
XMNS2c f2 nbias vss vss sg13_lv_nmos w=41.1u l=3u ng=6
XMNS2d f2 nbias vss vss sg13_lv_nmos w=41.1u l=3u ng=6
XMNC1a d1 vcn f1 vss sg13_lv_nmos w=11.8u l=1.2u ng=2
XMNC1b d1 vcn f1 vss sg13_lv_nmos w=11.8u l=1.2u ng=2
XMNC1c d1 vcn f1 vss sg13_lv_nmos w=11.8u l=1.2u ng=2
XMNC1d d1 vcn f1 vss sg13_lv_nmos w=11.8u l=1.2u ng=2
XMNC2a v1 vcn f2 vss sg13_lv_nmos w=11.8u l=1.2u ng=2
XMNC2b v1 vcn f2 vss sg13_lv_nmos w=11.8u l=1.2u ng=2
XMNC2c v1 vcn f2 vss sg13_lv_nmos w=11.8u l=1.2u ng=2
XMNC2d v1 vcn f2 vss sg13_lv_nmos w=11.8u l=1.2u ng=2
XMPM1a m1 d1 vdd vdd sg13_lv_pmos w=3.04u l=0.5u ng=2
XMPM1b m1 d1 vdd vdd sg13_lv_pmos w=3.04u l=0.5u ng=2
XMPM2a m2 d1 vdd vdd sg13_lv_pmos w=3.04u l=0.5u ng=2
XMPM2b m2 d1 vdd vdd sg13_lv_pmos w=3.04u l=0.5u ng=2
XMPC1a d1 vcp m1 vdd sg13_lv_pmos w=9.62u l=0.5u ng=2
XMPC1b d1 vcp m1 vdd sg13_lv_pmos w=9.62u l=0.5u ng=2
XMPC1c d1 vcp m1 vdd sg13_lv_pmos w=9.62u l=0.5u ng=2
XMPC1d d1 vcp m1 vdd sg13_lv_pmos w=9.62u l=0.5u ng=2
XMPC2a v1 vcp m2 vdd sg13_lv_pmos w=9.62u l=0.5u ng=2
XMPC2b v1 vcp m2 vdd sg13_lv_pmos w=9.62u l=0.5u ng=2
XMPC2c v1 vcp m2 vdd sg13_lv_pmos w=9.62u l=0.5u ng=2
XMPC2d v1 vcp m2 vdd sg13_lv_pmos w=9.62u l=0.5u ng=2
XMN5a out v1 vss vss sg13_lv_nmos w=6.32u l=1u ng=2
XMN5b out v1 vss vss sg13_lv_nmos w=6.32u l=1u ng=2
XMN5c out v1 vss vss sg13_lv_nmos w=6.32u l=1u ng=2
XMN5d out v1 vss vss sg13_lv_nmos w=6.32u l=1u ng=2
XMP6a out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6b out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6c out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6d out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6e out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6f out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6g out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6h out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6i out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6j out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6k out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6l out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6m out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6n out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6o out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6p out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6q out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6r out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6s out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6t out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6u out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6v out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6w out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6x out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6y out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6z out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6aa out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6ab out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6ac out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6ad out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6ae out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMP6af out pbias vdd vdd sg13_lv_pmos w=25u l=0.7u ng=5
XMPDa vdd vdd vdd vdd sg13_lv_pmos w=4.96u l=1u ng=1
XMPDb vdd vdd vdd vdd sg13_lv_pmos w=4.96u l=1u ng=1
XRZ v1 mid vss rppd w=1u l=15.79u b=0
XCM mid out cap_cmim w=23.47u l=23.47u
.ends readout_ota_core

.subckt readout_channel in out vref vdc rst clamp sample nbias pbias vcn vcp vdd vss
Xota in vref ota nbias pbias vcn vcp vdd vss readout_ota_core
XCF in ota cap_cmim w=18.2u l=18.2u
XCC x ota cap_cmim w=25.77u l=25.77u
XCH out vss cap_cmim w=17.1u l=17.1u
XMNRST1 rst_b rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPRST1 rst_b rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNRST2 rst_on rst_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPRST2 rst_on rst_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNCL1 clamp_b clamp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPCL1 clamp_b clamp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNCL2 clamp_on clamp_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPCL2 clamp_on clamp_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNSA1 sample_b sample vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPSA1 sample_b sample vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNSA2 sample_on sample_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPSA2 sample_on sample_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMRST ota rst_on in vss sg13_lv_nmos w=8u l=0.13u ng=1
XMRSTD in rst_b in vss sg13_lv_nmos w=4u l=0.13u ng=1
XMCL x clamp_on vdc vss sg13_lv_nmos w=2u l=0.13u ng=1
XMCLD x clamp_b x vss sg13_lv_nmos w=1u l=0.13u ng=1
XMSA x sample_on out vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends readout_channel
