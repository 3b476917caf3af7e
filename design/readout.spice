* readout: two readout channels and their shared bias
* written by habsize size from specs/readout.tcl; edit the spec, not this file
.subckt readout_bias ibias pbias vcn vcp vdd vss
XMNB1a ibias ibias vss vss sg13_lv_nmos w=40.68u l=3u ng=6
XMNB2a nb2 ibias vss vss sg13_lv_nmos w=20.34u l=3u ng=3
XMNB2b nb2 ibias vss vss sg13_lv_nmos w=20.34u l=3u ng=3
XMNB2c nb2 ibias vss vss sg13_lv_nmos w=20.34u l=3u ng=3
XMNB2d nb2 ibias vss vss sg13_lv_nmos w=20.34u l=3u ng=3
XMNB2e nb2 ibias vss vss sg13_lv_nmos w=20.34u l=3u ng=3
XMNB2f nb2 ibias vss vss sg13_lv_nmos w=20.34u l=3u ng=3
XMNB2Ca pbias vcn nb2 vss sg13_lv_nmos w=17.26u l=1u ng=2
XMNB2Cb pbias vcn nb2 vss sg13_lv_nmos w=17.26u l=1u ng=2
XMNB2Cc pbias vcn nb2 vss sg13_lv_nmos w=17.26u l=1u ng=2
XMNB2Cd pbias vcn nb2 vss sg13_lv_nmos w=17.26u l=1u ng=2
XMNB2Ce pbias vcn nb2 vss sg13_lv_nmos w=17.26u l=1u ng=2
XMNB2Cf pbias vcn nb2 vss sg13_lv_nmos w=17.26u l=1u ng=2
XMNB3a vcp ibias vss vss sg13_lv_nmos w=20.34u l=3u ng=3
XMPB1a pbias pbias vdd vdd sg13_lv_pmos w=18.5u l=0.5u ng=5
XMPB1b pbias pbias vdd vdd sg13_lv_pmos w=18.5u l=0.5u ng=5
XMPB1c pbias pbias vdd vdd sg13_lv_pmos w=18.5u l=0.5u ng=5
XMPB1d pbias pbias vdd vdd sg13_lv_pmos w=18.5u l=0.5u ng=5
XMPB1e pbias pbias vdd vdd sg13_lv_pmos w=18.5u l=0.5u ng=5
XMPB1f pbias pbias vdd vdd sg13_lv_pmos w=18.5u l=0.5u ng=5
XMPB2a vcn vcp vdd vdd sg13_lv_pmos w=0.67u l=1u ng=1
XMNBCa vcn vcn vss vss sg13_lv_nmos w=1.02u l=2u ng=1
XMPBCa vcp vcp vdd vdd sg13_lv_pmos w=0.67u l=1u ng=1
.ends readout_bias

.subckt readout vdd vss ibias vref vdc in1 in2 out1 out2 rst clamp sample
Xbias ibias pbias vcn vcp vdd vss readout_bias
Xch1 in1 out1 vref vdc rst clamp sample ibias pbias vcn vcp vdd vss readout_channel
Xch2 in2 out2 vref vdc rst clamp sample ibias pbias vcn vcp vdd vss readout_channel
.ends readout
