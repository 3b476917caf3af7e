* ideal stand-in for readout_ota: one integrating stage, gm = 250 uS, Cm = 0.7 pF, DC gain 1000 (60 dB)
.subckt readout_ota inn inp out ibias vdd vss
gin vss n1 inp inn 250u
cint n1 vss 0.7p
rint n1 vss 4meg
eout out vss n1 vss 1
rbias ibias vss 10k
.ends readout_ota
