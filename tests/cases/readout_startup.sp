* readout bias start-up from a supply ramp, both channels in their reset phase; the test fills in the @ fields
.lib cornerMOSlv.lib @MOS@
.lib cornerCAP.lib @CAP@
.lib cornerRES.lib @RES@
.include @NETLIST@
.include @CHANNEL@
.temp @TEMP@

* op takes the dc values; the transient starts every node at 0 V and ramps
* the supply, the references and the reset and clamp phases in 1 us
vsup vdd 0 dc @VDD@ pwl(0 0 1u @VDD@)
vvref vref 0 dc 0.3 pwl(0 0 1u 0.3)
vvdc vdc 0 dc 0.1 pwl(0 0 1u 0.1)
vrst rst 0 dc @VDD@ pwl(0 0 1u @VDD@)
vclamp clamp 0 dc @VDD@ pwl(0 0 1u @VDD@)
vsample sample 0 0
ib vdd ibias 10u
xcs1 in1 0 cap_cmim w=36.46u l=36.46u
xcs2 in2 0 cap_cmim w=36.46u l=36.46u
xdut vdd 0 ibias vref vdc in1 in2 out1 out2 rst clamp sample readout

.control
op
let ibias = v(ibias)
let vcn = v(xdut.vcn)
let vcp = v(xdut.vcp)
let pbias = v(xdut.pbias)
echo "op_ibias_v = $&ibias"
echo "op_vcn_v = $&vcn"
echo "op_vcp_v = $&vcp"
echo "op_pbias_v = $&pbias"

* 4 us at steps of at most 5 ns
tran 5n 4u 0 5n uic
let last = length(time) - 1
let ibias = v(ibias)[last]
let vcn = v(xdut.vcn)[last]
let vcp = v(xdut.vcp)[last]
let pbias = v(xdut.pbias)[last]
echo "end_ibias_v = $&ibias"
echo "end_vcn_v = $&vcn"
echo "end_vcp_v = $&vcp"
echo "end_pbias_v = $&pbias"
.endc
.end
