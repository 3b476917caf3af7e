* readout settling: full-scale charge through the sequencer, 0.1 % band at the output while sampling
.include $ROOT/design/readout_bench.spice
.include $ROOT/bench/sequencer.inc

vsup vdd 0 {vdd}
vvref vref 0 {vref}
vvdc vdc 0 {vdc}
ib vdd ibias {ibias}
xdut vdd 0 ibias vref vdc in1 in2 out1 out2 rst clamp sample readout

* metered charge: the plate under each source capacitor steps down on xfer
xcsrc1 in1 meter cap_cmim w={csrc_side} l={csrc_side}
xcsrc2 in2 meter cap_cmim w={csrc_side} l={csrc_side}
vstep step 0 dc 0.125
bmeter meter 0 v = 0.6 - v(step) * v(xfer) / {vdd}

* no load on out1, the most on out2
cload2 out2 0 {load_max}

* MIM value at this corner, so that 250 fC arrives whatever the capacitor corner
xcref cref 0 cap_cmim w={csrc_side} l={csrc_side}
rcref cref 0 1G
icref 0 cref dc 0 ac 1

.control
set noaskquit
ac lin 1 1Meg 1Meg
let csrc = 1 / (2 * pi * 1e6 * mag(v(cref)))
let dv = 250e-15 / csrc
let csrc_pf = csrc * 1e12
echo "csrc_pf = $&csrc_pf"
alter vstep dc = dv

* tick 0 of the first cycle starts at t0; the second cycle is measured
let t_charge = 20e-9 + 50 * 20e-9 + 15 * 20e-9
let t_release = 20e-9 + 50 * 20e-9 + 28 * 20e-9
set t_charge = $&t_charge
set t_release = $&t_release

foreach vdc 0.05 0.15
  alter vvdc dc = $vdc
  tran 0.5n 1.7u 0 0.5n
  * a sequencer that failed to load leaves every phase low, and this fails the run
  meas tran sample_rise when v(sample)=0.5 rise=1
  let sample_rise_ns = sample_rise * 1e9
  echo "sample_rise_ns = $&sample_rise_ns"
  meas tran t_cross when v(xfer)=0.6 rise=2
  foreach out out1 out2
    meas tran before find v($out) at=$t_charge
    meas tran final find v($out) at=$t_release
    let band = 1e-3 * abs(final - before)
    let err = abs(v($out) - final)
    meas tran t_last when err=$&band fall=last from=$t_charge to=$t_release
    let t_ns = (t_last - t_cross) * 1e9
    let step_mv = (final - before) * 1e3
    echo "step_mv = $&step_mv"
    echo "t_ns = $&t_ns"
  end
end
.endc
.end
