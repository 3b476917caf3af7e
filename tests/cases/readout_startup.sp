* readout bias start-up from a supply ramp or step, both channels in their reset phase; the test fills in the @ fields
.lib cornerMOSlv.lib @MOS@
.lib cornerCAP.lib @CAP@
.lib cornerRES.lib @RES@
.include @NETLIST@
.include @CHANNEL@
.temp @TEMP@
@SHUNT@

* op takes the dc values; the transient starts every node at 0 V and brings
* the supply, the references and the reset and clamp phases up along the pwl
vsup vdd 0 dc @VDD@ pwl(0 0 @RISE@ @VDD@)
vvref vref 0 dc 0.3 pwl(0 0 @RISE@ 0.3)
vvdc vdc 0 dc 0.1 pwl(0 0 @RISE@ 0.1)
vrst rst 0 dc @VDD@ pwl(0 0 @RISE@ @VDD@)
vclamp clamp 0 dc @VDD@ pwl(0 0 @RISE@ @VDD@)
vsample sample 0 0
ib vdd ibias 10u
xcs1 in1 0 cap_cmim w=36.46u l=36.46u
xcs2 in2 0 cap_cmim w=36.46u l=36.46u
xdut vdd 0 ibias vref vdc in1 in2 out1 out2 rst clamp sample readout

* lone copies of the bias diodes at their own currents, on a steady supply
vreplica replica_vdd 0 @VDD@
@REPLICAS@
ireplica_ibias replica_vdd replica_ibias 10u
ireplica_vcn replica_vdd replica_vcn 5u
ireplica_pbias replica_pbias 0 5u
ireplica_vcp replica_vcp 0 5u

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
let ibias = v(replica_ibias)
let vcn = v(replica_vcn)
let vcp = v(replica_vcp)
let pbias = v(replica_pbias)
echo "replica_ibias_v = $&ibias"
echo "replica_vcn_v = $&vcn"
echo "replica_vcp_v = $&vcp"
echo "replica_pbias_v = $&pbias"

* the op-only run of the grid leaves the transient out
if @TRANSIENT@
  tran 1n @STOP@ 0 @MAXSTEP@ uic
  let ibias = v(ibias)
  let vcn = v(xdut.vcn)
  let vcp = v(xdut.vcp)
  let pbias = v(xdut.pbias)
  set wr_singlescale
  set wr_vecnames
  wrdata bias.dat ibias vcn vcp pbias
end
.endc
.end
