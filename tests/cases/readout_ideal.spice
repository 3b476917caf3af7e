* ideal stand-in for the readout: integrator, coupling, clamp and sample-and-hold from ideal elements
.subckt readout vdd vss ibias vref vdc in1 in2 out1 out2 rst clamp sample
.param cf=490f cc=1p ch=0.5p rsample=60k

* supply and bias
isupply vdd vss 500u
rbias ibias vss 50k

* channel 1
eint1 int1 vss vref in1 1e6
cf1 in1 int1 {cf}
sreset1 in1 int1 rst vss sw_fast
cc1 int1 x1 {cc}
sclamp1 x1 vdc clamp vss sw_fast
ssample1 x1 out1 sample vss sw_sample
ch1 out1 vss {ch}

* channel 2, clamped 1.5 mV above vdc
eint2 int2 vss vref in2 1e6
cf2 in2 int2 {cf}
sreset2 in2 int2 rst vss sw_fast
cc2 int2 x2 {cc}
vshift2 vdc2 vdc 1.5m
sclamp2 x2 vdc2 clamp vss sw_fast
ssample2 x2 out2 sample vss sw_sample
ch2 out2 vss {ch}

.model sw_fast sw vt={vdd / 2} vh=0 ron=1 roff=1e12
.model sw_sample sw vt={vdd / 2} vh=0 ron={rsample} roff=1e12
.ends readout
