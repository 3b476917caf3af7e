* readout_ota input-referred noise in the amplify configuration; the test fills in the @ fields
.lib cornerMOSlv.lib @MOS@
.lib cornerCAP.lib @CAP@
.lib cornerRES.lib @RES@
.include @NETLIST@
.temp @TEMP@
vsup vdd 0 @VDD@
vvref vref 0 0.3
ib vdd ibias 10u
xota inn vref out ibias vdd 0 readout_ota

* feedback network of bench/loop.sp in the amplify phase. vin sits in series
* with the inverting input, so output noise over the gain from vin is the
* OTA's own input-referred noise with the network around it.
vin sum inn dc 0 ac 1
xcsrc sum 0 cap_cmim w=36.51u l=36.51u
xcf sum out cap_cmim w=18.26u l=18.26u

* The DC path is kept out of the noise, because its 10 Mohm would add about
* as much as the OTA itself at 1 kHz.
vofs out fb dc 0
rdc fb sum 10Meg noisy=0

.control
op
let gm1 = @GM1@
let gm_sink = @GMSINK@
let gm_mirror = @GMMIRROR@
let cpair = @CPAIR@
let vout = v(out)
echo "out_v = $&vout"
echo "gm1_s = $&gm1"
echo "gm_sink_s = $&gm_sink"
echo "gm_mirror_s = $&gm_mirror"
echo "cpair_f = $&cpair"

* spectra in V^2/Hz, at 1 kHz, 10 kHz, 100 kHz and 1 MHz, with the
* contribution of every device
set sqrnoise
noise v(out) vin dec 1 1k 1Meg 1
setplot noise1
let thermal = 0 * onoise_spectrum
@THERMAL@
let thermal_in = thermal * inoise_spectrum / onoise_spectrum
let low_hz = frequency[0]
let high_hz = frequency[3]
let in_low = sqrt(inoise_spectrum[0]) * 1e9
let in_high = sqrt(inoise_spectrum[3]) * 1e9
let thermal_high = sqrt(thermal_in[3]) * 1e9
echo "low_hz = $&low_hz"
echo "high_hz = $&high_hz"
echo "in_1khz_nv = $&in_low"
echo "in_1mhz_nv = $&in_high"
echo "thermal_1mhz_nv = $&thermal_high"
.endc
.end
