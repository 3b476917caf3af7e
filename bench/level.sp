* readout DC level: out1 - out2 at zero charge, read in the hold window
.include $ROOT/design/readout_bench.spice
.include $ROOT/bench/sequencer.inc

vsup vdd 0 {vdd}
vvref vref 0 {vref}
vvdc vdc 0 {vdc}
ib vdd ibias {ibias}
xdut vdd 0 ibias vref vdc in1 in2 out1 out2 rst clamp sample readout

* source capacitors with their plates held, nominal load on both outputs
xcsrc1 in1 meter cap_cmim w={csrc_side} l={csrc_side}
xcsrc2 in2 meter cap_cmim w={csrc_side} l={csrc_side}
vmeter meter 0 0.6
cload1 out1 0 {load}
cload2 out2 0 {load}

.control
set noaskquit

* readings 40 ns after the sample release of the second cycle, and 10 ns
* before tick 6 of the third
let early = 20e-9 + 50 * 20e-9 + 30 * 20e-9
let late = 20e-9 + 50 * 20e-9 + 55.5 * 20e-9
set early = $&early
set late = $&late

* mismatch_mv is the reading of largest magnitude, with its sign, so that a
* sample gives one value; every reading is printed beside it
let readings = vector(4)
set index = 0
foreach vdc 0.05 0.15
  alter vvdc dc = $vdc
  tran 0.5n 2.14u 0 0.5n
  * a sequencer that failed to load leaves every phase low, and this fails the run
  meas tran sample_rise when v(sample)=0.5 rise=1
  let sample_rise_ns = sample_rise * 1e9
  echo "sample_rise_ns = $&sample_rise_ns"
  foreach instant $early $late
    meas tran level1 find v(out1) at=$instant
    meas tran level2 find v(out2) at=$instant
    let mismatch = (level1 - level2) * 1e3
    let offset = (level1 - $vdc) * 1e3
    let readings[$index] = mismatch
    echo "level_offset_mv = $&offset"
    echo "mismatch_reading_mv = $&mismatch"
    let index = $index + 1
    set index = $&index
  end
end
let worst = readings[0]
foreach index 1 2 3
  if abs(readings[$index]) > abs(worst)
    let worst = readings[$index]
  end
end
echo "mismatch_mv = $&worst"
.endc
.end
