* readout charge gain: slope between 25 % and 75 % of full scale against the capacitor-ratio ideal
.include $ROOT/design/readout_bench.spice
.include $ROOT/bench/sequencer.inc
.include $ROOT/bench/bias_check.inc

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
* tick 6 of the next cycle; the second cycle holds 25 %, the third 75 %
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

* Figures are gathered and printed only after both runs have passed their
* checks, so a refused run leaves no figure behind.
set sample_rise_values = ( )
set tracking_values = ( )
set signed_values = ( )
set error_values = ( )
set slope_values = ( )
foreach vdc 0.05 0.15
  alter vvdc dc = $vdc
  tran 0.5n 3.2u 0 2n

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

  * OTA outputs at vref while the reset is closed, 10 ns before it opens,
  * in the second and third cycles (cycles count from 0 here)
  foreach cycle 1 2
    let cycle_start = 20e-9 + $cycle * 1e-6
    let cycle_end = cycle_start + 1e-6
    unlet rst_open
    meas tran rst_open when v(rst)=0.5 fall=1 from=$&cycle_start
    if rst_open < cycle_end
    else
      echo "reset check: rst does not open in cycle $cycle"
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
  end

  * a sequencer that failed to load leaves every phase low, and this fails the run
  meas tran sample_rise when v(sample)=0.5 rise=1
  let sample_rise_ns = sample_rise * 1e9
  set sample_rise_values = ( $sample_rise_values $&sample_rise_ns )
  foreach out out1 out2
    meas tran early_low find v($out) at=$early2
    meas tran early_high find v($out) at=$early3
    meas tran late_low find v($out) at=$late2
    meas tran late_high find v($out) at=$late3
    meas tran track_low find v($out) at=$track2
    meas tran track_high find v($out) at=$track3
    let tracking = 100 * ((track_high - track_low) / dq / ideal - 1)
    set tracking_values = ( $tracking_values $&tracking )
    let slopes = vector(2)
    let slopes[0] = (early_high - early_low) / dq
    let slopes[1] = (late_high - late_low) / dq
    foreach index 0 1
      let slope = slopes[$index]
      let signed = 100 * (slope / ideal - 1)
      let error = abs(signed)
      let mv_fc = slope * 1e-12
      set signed_values = ( $signed_values $&signed )
      set error_values = ( $error_values $&error )
      set slope_values = ( $slope_values $&mv_fc )
    end
  end
end

foreach value $sample_rise_values
  echo "sample_rise_ns = $value"
end
foreach value $tracking_values
  echo "error_tracking_pct = $value"
end
foreach value $signed_values
  echo "error_signed_pct = $value"
end
foreach value $error_values
  echo "error_pct = $value"
end
foreach value $slope_values
  echo "gain_mv_fc = $value"
end
.endc
.end
