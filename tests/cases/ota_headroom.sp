* readout_ota least VDS - VDSAT of each device group, output at 0.3 V and 0.8 V; the test fills in the @ fields
.lib cornerMOSlv.lib @MOS@
.lib cornerCAP.lib @CAP@
.lib cornerRES.lib @RES@
.include @NETLIST@
.temp @TEMP@
vsup vdd 0 @VDD@
vvref vref 0 0.3
ib vdd ibias 10u
vofs out fb 0
xota fb vref out ibias vdd 0 readout_ota

.control
foreach offset 0 0.5
  alter vofs dc=$offset
  op
  let level = v(out)
  echo "out_v = $&level"
@HEADROOM@
@PROBE@
end
.endc
.end
