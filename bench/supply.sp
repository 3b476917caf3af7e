* readout supply current per channel: one cycle's average with a full-scale charge, bias included
.include $ROOT/design/readout_bench.spice
.include $ROOT/bench/sequencer.inc
.include $ROOT/bench/bias_check.inc

vsup vdd 0 {vdd}
vvref vref 0 {vref}
vvdc vdc 0 {vdc}
ib vdd ibias {ibias}
xdut vdd 0 ibias vref vdc in1 in2 out1 out2 rst clamp sample readout

xcsrc1 in1 meter cap_cmim w={csrc_side} l={csrc_side}
xcsrc2 in2 meter cap_cmim w={csrc_side} l={csrc_side}
.param q_full=250f full_step={q_full / csrc_nominal}
bmeter meter 0 v = 0.6 - {full_step} * v(xfer) / {vdd}
cload1 out1 0 {load}
cload2 out2 0 {load}

.control
set noaskquit

* the second cycle, tick 0 to tick 0; the bias current comes from vdd too
let start = 20e-9 + 50 * 20e-9
let stop = start + 1e-6
set start = $&start
set stop = $&stop
tran 0.5n 2.04u 0 2n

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
meas tran rst_open when v(rst)=0.5 fall=1 from=$start
if rst_open < $stop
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
echo "sample_rise_ns = $&sample_rise_ns"
meas tran supply avg i(vsup) from=$start to=$stop
let channel = -supply / 2 * 1e6
echo "channel_ua = $&channel"
.endc
.end
