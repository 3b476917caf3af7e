* readout held outputs with a 1 MHz tone on vdd and no charge, tone phase @PHASE@ deg from tick 0
.include @HEADER@
.include @NETLIST@
.include @PARAMS@
.include @SEQUENCER@

* The source counts its phase from t = 0, and tick 0 of the first cycle
* starts at 20 ns, which is 7.2 deg of the tone later
.param tone=@TONE@ tone_phase=@PHASE@
vsup vdd 0 dc {vdd} sin({vdd} {tone} 1e6 0 0 {tone_phase - 7.2})
vvref vref 0 {vref}
vvdc vdc 0 {vdc}
ib vdd ibias {ibias}
xdut vdd 0 ibias vref vdc in1 in2 out1 out2 rst clamp sample readout

xcsrc1 in1 0 cap_cmim w={csrc_side} l={csrc_side}
xcsrc2 in2 0 cap_cmim w={csrc_side} l={csrc_side}
cload1 out1 0 {load}
cload2 out2 0 {load}

.options method=gear

.control
set noaskquit

* three cycles; the first starts from the operating point with every phase low
tran 0.2n 3.02u 0 1n

let cycle = 1
while cycle < 3
  let start = 20e-9 + cycle * 1e-6
  let clamp_at = start + 13 * 20e-9
  meas tran clamp_release when v(clamp)=0.6 fall=1 from=$&start
  meas tran sample_release when v(sample)=0.6 fall=1 from=$&clamp_at
  let release_ns = (sample_release - clamp_release) * 1e9
  echo "release_ns = $&release_ns"

  * held values over ticks 35 to 50, with sample off
  let from = start + 35 * 20e-9
  let to = start + 50 * 20e-9
  meas tran held1 avg v(out1) from=$&from to=$&to
  meas tran held2 avg v(out2) from=$&from to=$&to
  let held1_uv = held1 * 1e6
  let held2_uv = held2 * 1e6
  echo "held1_uv = $&held1_uv"
  echo "held2_uv = $&held2_uv"
  let cycle = cycle + 1
end
.endc
.end
