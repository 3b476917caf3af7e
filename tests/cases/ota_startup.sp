* readout_ota bias start-up from a supply ramp, in unity feedback; the test fills in the @ fields
.lib cornerMOSlv.lib @MOS@
.lib cornerCAP.lib @CAP@
.lib cornerRES.lib @RES@
.include @NETLIST@
.temp @TEMP@

* op takes the dc values; the transient starts every node at 0 V and ramps
* the supply and vref in 1 us
vsup vdd 0 dc @VDD@ pwl(0 0 1u @VDD@)
vvref vref 0 dc 0.3 pwl(0 0 1u 0.3)
ib vdd ibias 10u
vofs out fb 0
xota fb vref out ibias vdd 0 readout_ota

.control
op
let ibias = v(ibias)
let vcn = v(xota.vcn)
let vcp = v(xota.vcp)
let pbias = v(xota.pbias)
echo "op_ibias_v = $&ibias"
echo "op_vcn_v = $&vcn"
echo "op_vcp_v = $&vcp"
echo "op_pbias_v = $&pbias"

* 4 us at steps of at most 5 ns
tran 5n 4u 0 5n uic
let last = length(time) - 1
let ibias = v(ibias)[last]
let vcn = v(xota.vcn)[last]
let vcp = v(xota.vcp)[last]
let pbias = v(xota.pbias)[last]
echo "end_ibias_v = $&ibias"
echo "end_vcn_v = $&vcn"
echo "end_vcp_v = $&vcp"
echo "end_pbias_v = $&pbias"
.endc
.end
