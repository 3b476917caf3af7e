* ideal stand-in for the readout: integrator, coupling, clamp and sample-and-hold from ideal elements
.subckt readout vdd vss ibias vref vdc in1 in2 out1 out2 rst clamp sample

* supply and bias
isupply vdd vss 500u
rbias ibias vss 50k

* Bias lines from kit diodes at the branch current, as the bench's copies
* have them. They sit on a supply of their own, so the supply current stays
* 500 uA plus ibias.
vlines lines vss {vdd}
xpbias pbias pbias lines lines sg13_lv_pmos w={bias_p_w} l={bias_p_l} ng={bias_p_ng}
ipbias pbias vss {branch}
xvcp vcp vcp lines lines sg13_lv_pmos w={bias_cp_w} l={bias_cp_l} ng={bias_cp_ng}
ivcp vcp vss {branch}
xvcn vcn vcn vss vss sg13_lv_nmos w={bias_cn_w} l={bias_cn_l} ng={bias_cn_ng}
ivcn lines vcn {branch}

* channel 2 clamps 1.5 mV above vdc
xch1 in1 out1 vref vdc rst clamp sample vss channel
xch2 in2 out2 vref vdc2 rst clamp sample vss channel
vshift2 vdc2 vdc 1.5m
.ends readout

.subckt channel in out vref vdc rst clamp sample vss
.param cf=490f cc=1p ch=0.5p rsample=60k
eint ota vss vref in 1e6
cf in ota {cf}
sreset in ota rst vss sw_fast
cc ota x {cc}
sclamp x vdc clamp vss sw_fast
ssample x out sample vss sw_sample
ch out vss {ch}
.model sw_fast sw vt={vdd / 2} vh=0 ron=1 roff=1e12
.model sw_sample sw vt={vdd / 2} vh=0 ron={rsample} roff=1e12
.ends channel
