* Phase sequencer through d_cosim, with tick n beginning at the rising clock edge at (20 + 20 n) ns

* 50 MHz clock, high from 0 to 10 ns in each period. It is a digital
* oscillator rather than an analog pulse, because every 0.1 ns edge of a
* pulse source cut the analog time step to 10 ps and doubled the timepoints
* of a transient.
vseqcntl seq_cntl 0 0
aseqclk seq_cntl seq_clk seq_osc
.model seq_osc d_osc cntl_array=[-1 1] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=180
+ rise_delay=10p fall_delay=10p

* Reset at a 1 V control level. arst_n starts high and falls at 1 ns because
* the Verilator model only resets on a falling arst_n. Held low from t = 0, it
* would leave every phase low up to the first clock edge.
vseqreset seq_arst_n_a 0 pwl(0 1 1n 1 1.1n 0 10n 0 10.1n 1)
aseqin [seq_arst_n_a] [seq_arst_n] seq_in
.model seq_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p

* Verilator build of rtl/phase_sequencer.v
aseq [seq_clk seq_arst_n] [seq_rst seq_clamp seq_sample seq_xfer] seq_rtl
.model seq_rtl d_cosim simulation="$ROOT/build/sequencer/phase_sequencer.so" delay=10p

* Phase nodes from 0 to vdd
aseqout [seq_rst seq_clamp seq_sample seq_xfer] [seq_rst_a seq_clamp_a seq_sample_a xfer] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n

* rst, clamp and sample are held closed up to 0.5 ns, before the
* sequencer's own reset, so that no node of a readout floats in the
* operating point. With the inputs, X and outputs floating, its gmin
* stepping took 1000 to 4000 iterations or failed over to source stepping.
vseqpor seq_por 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
bseqrst rst 0 v = max(v(seq_rst_a), v(seq_por))
bseqclamp clamp 0 v = max(v(seq_clamp_a), v(seq_por))
bseqsample sample 0 v = max(v(seq_sample_a), v(seq_por))
