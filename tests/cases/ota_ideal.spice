* ideal stand-in for readout_ota: one integrating stage, gm = 250 uS, Cm = 0.7 pF, DC gain 1000 (60 dB)
.subckt readout_ota inn inp out ibias vdd vss
gin vss n1 inp inn 250u
cint n1 vss 0.7p
rint n1 vss 4meg
eout out vss n1 vss 1
rbias ibias vss 10k

* bias lines from the kit's diodes at the branch current, vcn moved by vcn_shift
xbias_p pbias pbias vdd vdd sg13_lv_pmos w={bias_p_w} l={bias_p_l} ng={bias_p_ng}
ibias_p pbias vss {branch}
xbias_cp vcp vcp vdd vdd sg13_lv_pmos w={bias_cp_w} l={bias_cp_l} ng={bias_cp_ng}
ibias_cp vcp vss {branch}
xbias_cn diode diode vss vss sg13_lv_nmos w={bias_cn_w} l={bias_cn_l} ng={bias_cn_ng}
ibias_cn vdd diode {branch}
vshift vcn diode {vcn_shift}
.ends readout_ota
.param vcn_shift=0
