* readout settling: full-scale charge through the sequencer, 0.1 % band at the output before the sample opens
.include $ROOT/design/readout_bench.spice
.include $ROOT/bench/sequencer.inc
.include $ROOT/bench/bias_check.inc

vsup vdd 0 {vdd}
vvref vref 0 {vref}
vvdc vdc 0 {vdc}
ib vdd ibias {ibias}
xdut vdd 0 ibias vref vdc in1 in2 out1 out2 rst clamp sample readout

* metered charge: the plate under each source capacitor steps down on xfer.
* Cycles count from 0 at 20 ns. Channel 1 is charged up to cycle 1 and idle
* from cycle 2, so cycle 1 steps both channels and cycle 2 steps out2 alone.
* charge1 falls while xfer is low.
xcsrc1 in1 meter1 cap_cmim w={csrc_side} l={csrc_side}
xcsrc2 in2 meter2 cap_cmim w={csrc_side} l={csrc_side}
vstep step 0 dc 0.125
vcharge1 charge1 0 pwl(0 1 2.1u 1 2.101u 0)
bmeter1 meter1 0 v = 0.6 - v(step) * v(charge1) * v(xfer) / {vdd}
bmeter2 meter2 0 v = 0.6 - v(step) * v(xfer) / {vdd}

* no load on out1, the most on out2
cload2 out2 0 {load_max}

* MIM value at this corner, so that 250 fC arrives whatever the capacitor corner
xcref cref 0 cap_cmim w={csrc_side} l={csrc_side}
rcref cref 0 1G
icref 0 cref dc 0 ac 1

* time an output must have stayed in the band when the sample opens
.param hold_min=60n
.csparam hold_min={hold_min}

.control
set noaskquit
ac lin 1 1Meg 1Meg
let csrc = 1 / (2 * pi * 1e6 * mag(v(cref)))
let dv = 250e-15 / csrc
let csrc_pf = csrc * 1e12
set csrc_pf = $&csrc_pf
alter vstep dc = dv

* Figures are gathered here and printed only after every run has passed
* its checks, so a refused run leaves no figure behind.
set sample_rise_values = ( )
set sample_fall_values = ( )
set step_values = ( )
set t_values = ( )

foreach vdc 0.05 0.15
  alter vvdc dc = $vdc
  tran 0.5n 2.64u 0 2n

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

  * a sequencer that failed to load leaves every phase low, and this fails the run
  meas tran sample_rise when v(sample)=0.5 rise=1
  let sample_rise_ns = sample_rise * 1e9
  set sample_rise_values = ( $sample_rise_values $&sample_rise_ns )

  foreach cycle 1 2
    let cycle_start = 20e-9 + $cycle * 1e-6
    let cycle_end = cycle_start + 1e-6

    * OTA outputs at vref while the reset is closed, 10 ns before it opens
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

    * the charge and the sample release of this cycle
    unlet t_cross sample_fall
    meas tran t_cross when v(xfer)=0.6 rise=1 from=$&cycle_start
    meas tran sample_fall when v(sample)=0.5 fall=1 from=$&t_cross
    let t_charge = t_cross - 1e-9
    if t_cross < sample_fall & sample_fall < cycle_end
    else
      echo "release check: no charge and sample release in that order in cycle $cycle"
      quit 1
    end
    let sample_fall_ns = sample_fall * 1e9
    set sample_fall_values = ( $sample_fall_values $&sample_fall_ns )

    * the final value 1 ns before the release; the band is judged up to it
    let t_final = sample_fall - 1e-9
    if $cycle = 1
      set outs = ( out1 out2 )
    else
      set outs = ( out2 )
    end
    foreach out $outs
      meas tran before find v($out) at=$&t_charge
      meas tran final find v($out) at=$&t_final
      let band = 1e-3 * abs(final - before)
      let err = abs(v($out) - final)
      unlet t_last held
      meas tran t_last when err=$&band fall=last from=$&t_charge to=$&t_final
      let held = t_final - t_last
      if held >= hold_min
      else
        let held_ns = held * 1e9
        let hold_ns = hold_min * 1e9
        echo "hold check: $out settled $&held_ns ns before the sample opened in cycle $cycle, under the $&hold_ns ns hold"
        quit 1
      end
      let t_ns = (t_last - t_cross) * 1e9
      let step_mv = (final - before) * 1e3
      set step_values = ( $step_values $&step_mv )
      set t_values = ( $t_values $&t_ns )
    end
  end
end

* for each vdc: out1 and out2 stepped together, then out2 alone
echo "csrc_pf = $csrc_pf"
foreach value $sample_rise_values
  echo "sample_rise_ns = $value"
end
foreach value $sample_fall_values
  echo "sample_fall_ns = $value"
end
foreach value $step_values
  echo "step_mv = $value"
end
foreach value $t_values
  echo "t_ns = $value"
end
.endc
.end
