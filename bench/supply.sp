* readout supply current per channel: one cycle's average with a full-scale charge, bias included
.include $ROOT/design/readout_bench.spice
.include $ROOT/bench/sequencer.inc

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
tran 0.5n 2.04u 0 0.5n
* a sequencer that failed to load leaves every phase low, and this fails the run
meas tran sample_rise when v(sample)=0.5 rise=1
let sample_rise_ns = sample_rise * 1e9
echo "sample_rise_ns = $&sample_rise_ns"
meas tran supply avg i(vsup) from=$start to=$stop
let channel = -supply / 2 * 1e6
echo "channel_ua = $&channel"
.endc
.end
