* readout DC level: out1 - out2 at zero charge, read in the hold window
.include $ROOT/design/readout_bench.spice
.include $ROOT/bench/sequencer.inc
.include $ROOT/bench/bias_check.inc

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

* readings 40 ns after the sample release of the first cycle, and 10 ns
* before tick 6 of the second. The second cycle read the same to 0.01 uV
* on the extracted readout, so the mismatch run's 30 samples simulate one
* cycle (doc/extraction.md).
let cycle_start = 20e-9
let cycle_end = cycle_start + 1e-6
let early = cycle_start + 30 * 20e-9
let late = cycle_start + 55.5 * 20e-9
set cycle_start = $&cycle_start
set cycle_end = $&cycle_end
set early = $&early
set late = $&late

* mismatch_mv is the reading of largest magnitude, with its sign, so that a
* sample gives one value; every reading is printed beside it. Figures are
* gathered and printed only after both runs have passed their checks.
let readings = vector(4)
set index = 0
set sample_rise_values = ( )
set offset_values = ( )
set mismatch_values = ( )
foreach vdc 0.05 0.15
  alter vvdc dc = $vdc
  tran 0.5n 1.16u 0 2n

  * bias lines where the transient starts, against their diode copies
  foreach line pbias vcp vcn
    unlet line_v copy_v
    let line_v = v(xdut.$line)[0]
    let copy_v = v(check_$line)[0]
    if abs(line_v - copy_v) <= check_window
    else
      echo "bias check: $line $&line_v V against its diode copy $&copy_v V"
      quit 1
    end
  end

  * OTA outputs at vref while the reset is closed, 10 ns before it opens
  unlet rst_open
  meas tran rst_open when v(rst)=0.5 fall=1 from=$cycle_start
  if rst_open < $cycle_end
  else
    echo "reset check: rst does not open in the measured cycle"
    quit 1
  end
  let in_reset = rst_open - 10e-9
  let in_reset_ns = in_reset * 1e9
  foreach ota xdut.xch1.ota xdut.xch2.ota
    unlet ota_v
    meas tran ota_v find v($ota) at=$&in_reset
    if abs(ota_v - check_vref) <= check_window
    else
      echo "reset check: $ota $&ota_v V at $&in_reset_ns ns against vref $&check_vref V"
      quit 1
    end
  end

  * a sequencer that failed to load leaves every phase low, and this fails the run
  meas tran sample_rise when v(sample)=0.5 rise=1
  let sample_rise_ns = sample_rise * 1e9
  set sample_rise_values = ( $sample_rise_values $&sample_rise_ns )
  foreach instant $early $late
    meas tran level1 find v(out1) at=$instant
    meas tran level2 find v(out2) at=$instant
    let mismatch = (level1 - level2) * 1e3
    let offset = (level1 - $vdc) * 1e3
    let readings[$index] = mismatch
    set offset_values = ( $offset_values $&offset )
    set mismatch_values = ( $mismatch_values $&mismatch )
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

foreach value $sample_rise_values
  echo "sample_rise_ns = $value"
end
foreach value $offset_values
  echo "level_offset_mv = $value"
end
foreach value $mismatch_values
  echo "mismatch_reading_mv = $value"
end
echo "mismatch_mv = $&worst"
.endc
.end
