* readout_ota tail and sink currents with the output at 0.8 V; the test fills in the @ fields
.lib cornerMOSlv.lib @MOS@
.lib cornerCAP.lib @CAP@
.lib cornerRES.lib @RES@
.include @NETLIST@
.temp @TEMP@
vsup vdd 0 @VDD@
vvref vref 0 0.3
ib vdd ibias 10u
vofs out fb 0.5
xota fb vref out ibias vdd 0 readout_ota
.control
op
let tail = @TAIL@
let sink = @SINK@
echo "tail_a = $&tail"
echo "sink_a = $&sink"
.endc
.end
