* readout bench parameters
* written by habsize size from specs/readout.tcl; edit the spec, not this file
.param vref=0.3 vdc=0.1 ibias=1e-05
.param csrc_side=36.46u cf_side=18.2u cc_side=25.77u ch_side=17.1u
.param reset_w=8u reset_l=0.13u clamp_w=2u clamp_l=0.13u sample_w=2u sample_l=0.13u
.param csrc_nominal=2e-12 cf_nominal=5e-13 cc_nominal=1e-12 ch_nominal=5e-13
.param load=2.5e-15 load_max=5e-15
.param branch=5e-06 bias_window=0.08
.param bias_p_w=18.5u bias_p_l=0.5u bias_p_ng=5 bias_cp_w=0.67u bias_cp_l=1u bias_cp_ng=1 bias_cn_w=1.02u bias_cn_l=2u bias_cn_ng=1
