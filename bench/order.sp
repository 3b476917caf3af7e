* clamp order: the clamp release swept from before to after the reset end, output level at zero charge
.include $ROOT/design/readout_bench.spice
.include $ROOT/bench/sequencer.inc
.include $ROOT/bench/bias_check.inc

vsup vdd 0 {vdd}
vvref vref 0 {vref}
vvdc vdc 0 {vdc}
ib vdd ibias {ibias}
xdut vdd 0 ibias vref vdc in1 in2 out1 out2 rst clamp_swept sample readout

* the sequencer drives rst and sample; the clamp falls at tick 13 in the
* first cycle, then at ticks 4, 6, 8, 10, 13 (rst falls at tick 8)
vclampswept clamp_swept 0 pwl(
+ 0n 0 1n 0 1.1n {vdd} 280n {vdd}
+ 280.1n 0 1020n 0 1020.1n {vdd} 1100n {vdd}
+ 1100.1n 0 2020n 0 2020.1n {vdd} 2140n {vdd}
+ 2140.1n 0 3020n 0 3020.1n {vdd} 3180n {vdd}
+ 3180.1n 0 4020n 0 4020.1n {vdd} 4220n {vdd}
+ 4220.1n 0 5020n 0 5020.1n {vdd} 5280n {vdd}
+ 5280.1n 0)

xcsrc1 in1 meter cap_cmim w={csrc_side} l={csrc_side}
xcsrc2 in2 meter cap_cmim w={csrc_side} l={csrc_side}
vmeter meter 0 0.6
cload1 out1 0 {load}
cload2 out2 0 {load}

.control
set noaskquit
tran 0.5n 6020n 0 0.5n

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
* in the five swept cycles
foreach cycle 1 2 3 4 5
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
echo "sample_rise_ns = $&sample_rise_ns"

* level 40 ns after each sample release, against the last cycle (tick 13)
let reference_time = 20e-9 + 5 * 1e-6 + 30 * 20e-9
meas tran reference find v(out1) at=$&reference_time
set cycle = 1
foreach release 4 6 8 10 13
  let at = 20e-9 + $cycle * 1e-6 + 30 * 20e-9
  meas tran level find v(out1) at=$&at
  let release_ns = ($release - 8) * 20
  let level_mv = level * 1e3
  let shift_mv = (level - reference) * 1e3
  echo "clamp_after_reset_ns = $&release_ns"
  echo "level_mv = $&level_mv"
  echo "shift_mv = $&shift_mv"
  let cycle = $cycle + 1
  set cycle = $&cycle
end
.endc
.end
