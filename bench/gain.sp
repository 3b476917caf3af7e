* readout charge gain: slope between 25 % and 75 % of full scale against the capacitor-ratio ideal
.include $ROOT/design/readout_bench.spice
.include $ROOT/bench/sequencer.inc

vsup vdd 0 {vdd}
vvref vref 0 {vref}
vvdc vdc 0 {vdc}
ib vdd ibias {ibias}
xdut vdd 0 ibias vref vdc in1 in2 out1 out2 rst clamp sample readout

* metered charge: the plate under each source capacitor steps down on xfer,
* by 25 % of full scale in the first two cycles and 75 % in the third
xcsrc1 in1 meter cap_cmim w={csrc_side} l={csrc_side}
xcsrc2 in2 meter cap_cmim w={csrc_side} l={csrc_side}
.param q_full=250f low_step={0.25 * q_full / csrc_nominal} high_step={0.75 * q_full / csrc_nominal}
vstep step 0 pwl(0 {low_step} 2.06u {low_step} 2.07u {high_step})
bmeter meter 0 v = 0.6 - v(step) * v(xfer) / {vdd}

* no load on out1, the most on out2
cload2 out2 0 {load_max}

* ideal from the nominal capacitors, in volts at the output per coulomb
* at the input, and the charge between the two steps
.csparam ideal={cc_nominal / (cc_nominal + ch_nominal) / cf_nominal}
.csparam dq={0.5 * q_full}

.control
set noaskquit


* readings 40 ns after the sample release at tick 28, and 10 ns before
* tick 6 of the next cycle; cycle 2 holds 25 %, cycle 3 holds 75 %
let early2 = 20e-9 + 50 * 20e-9 + 30 * 20e-9
let late2 = 20e-9 + 50 * 20e-9 + 55.5 * 20e-9
let early3 = early2 + 1e-6
let late3 = late2 + 1e-6
* and 10 ns before the sample release, while the output still tracks X
let track2 = 20e-9 + 50 * 20e-9 + 27.5 * 20e-9
let track3 = track2 + 1e-6
set track2 = $&track2
set track3 = $&track3
set early2 = $&early2
set late2 = $&late2
set early3 = $&early3
set late3 = $&late3

foreach vdc 0.05 0.15
  alter vvdc dc = $vdc
  tran 0.5n 3.2u 0 0.5n
  * a sequencer that failed to load leaves every phase low, and this fails the run
  meas tran sample_rise when v(sample)=0.5 rise=1
  let sample_rise_ns = sample_rise * 1e9
  echo "sample_rise_ns = $&sample_rise_ns"
  foreach out out1 out2
    meas tran early_low find v($out) at=$early2
    meas tran early_high find v($out) at=$early3
    meas tran late_low find v($out) at=$late2
    meas tran late_high find v($out) at=$late3
    meas tran track_low find v($out) at=$track2
    meas tran track_high find v($out) at=$track3
    let tracking = 100 * ((track_high - track_low) / dq / ideal - 1)
    echo "error_tracking_pct = $&tracking"
    let slopes = vector(2)
    let slopes[0] = (early_high - early_low) / dq
    let slopes[1] = (late_high - late_low) / dq
    foreach index 0 1
      let slope = slopes[$index]
      let signed = 100 * (slope / ideal - 1)
      let error = abs(signed)
      let mv_fc = slope * 1e-12
      echo "error_signed_pct = $&signed"
      echo "error_pct = $&error"
      echo "gain_mv_fc = $&mv_fc"
    end
  end
end
.endc
.end
