* readout_ota operating point with the output held above vref by vofs; the test fills in the @ fields
.lib cornerMOSlv.lib @MOS@
.lib cornerCAP.lib @CAP@
.lib cornerRES.lib @RES@
.include @NETLIST@
.temp @TEMP@
vsup vdd 0 @VDD@
vvref vref 0 0.3
ib vdd ibias 10u
vofs out fb @OFFSET@
xota fb vref out ibias vdd 0 readout_ota
.control
op
let gm1 = @GM@
let cin = @CGG@
let supply = -i(vsup)
let vout = v(out)
echo "gm1_s = $&gm1"
echo "cin_f = $&cin"
@LOAD2@
echo "out_v = $&vout"
echo "supply_a = $&supply"
.endc
.end
