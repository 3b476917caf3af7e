* readout bench parameters
* written by habsize size from specs/readout.tcl; edit the spec, not this file
.param vref=0.3 vdc=0.1 ibias=1e-05
.param csrc_side=36.46u cf_side=18.2u cc_side=25.77u ch_side=18.03u
.param reset_w=8u reset_l=0.13u clamp_w=2u clamp_l=0.13u sample_w=2u sample_l=0.13u
.param csrc_nominal=2e-12 cf_nominal=5e-13 cc_nominal=1e-12 ch_nominal=5e-13
.param load=2.5e-15 load_max=5e-15
