* copies of the bias diodes at the branch current, on a supply of their own
* so that no bench figure carries their current
vcheck check_vdd 0 {vdd}
xcheck_pbias check_pbias check_pbias check_vdd check_vdd sg13_lv_pmos w={bias_p_w} l={bias_p_l} ng={bias_p_ng}
icheck_pbias check_pbias 0 {branch}
xcheck_vcp check_vcp check_vcp check_vdd check_vdd sg13_lv_pmos w={bias_cp_w} l={bias_cp_l} ng={bias_cp_ng}
icheck_vcp check_vcp 0 {branch}
xcheck_vcn check_vcn check_vcn 0 0 sg13_lv_nmos w={bias_cn_w} l={bias_cn_l} ng={bias_cn_ng}
icheck_vcn check_vdd check_vcn {branch}
.csparam check_window={bias_window}
.csparam check_vref={vref}

