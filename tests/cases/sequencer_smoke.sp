* Phase sequencer smoke run, edge times of the second CDS cycle
.param vdd=1.2
.include $ROOT/bench/sequencer.inc

.control
tran 0.1n 2.1u

* Crossings of half vdd in the second cycle, which begins at 1020 ns
meas tran sample_rise when v(sample)=0.6 rise=1 from=1020n
meas tran rst_fall when v(rst)=0.6 fall=1 from=1020n
meas tran clamp_fall when v(clamp)=0.6 fall=1 from=1020n
meas tran xfer_rise when v(xfer)=0.6 rise=1 from=1020n
meas tran sample_fall when v(sample)=0.6 fall=1 from=1020n
let sample_rise_ns = sample_rise * 1e9
let rst_fall_ns = rst_fall * 1e9
let clamp_fall_ns = clamp_fall * 1e9
let xfer_rise_ns = xfer_rise * 1e9
let sample_fall_ns = sample_fall * 1e9
echo "sample_rise_ns = $&sample_rise_ns"
echo "rst_fall_ns = $&rst_fall_ns"
echo "clamp_fall_ns = $&clamp_fall_ns"
echo "xfer_rise_ns = $&xfer_rise_ns"
echo "sample_fall_ns = $&sample_fall_ns"
.endc
.end
