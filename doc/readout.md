# The readout channel and the two-channel readout

Each channel integrates the charge that arrives at its input on a 500 fF MIM feedback capacitor, and a correlated double sampler turns the integrator's output step into a level on a hold capacitor. The two channels of `readout` share one bias block, fed by 10 uA at `ibias`. The schematics are the ones that `habsize size` writes from `specs/readout.tcl` (`design/readout_channel.spice`, `design/readout.spice`), and `layout/readout.py` draws both cells from the same sizes.

## Channel

The OTA of the channel is `readout_ota_core`, the folded-cascode OTA of `doc/sizing.md` without its bias devices. Its non-inverting input sits at `vref` (0.3 V), so after the reset the output starts at 0.3 V and a full-scale charge of 250 fC (electrons) takes it up by 0.5 V to 0.8 V. The coupling capacitor Cc passes that step to node X, which the clamp held at `vdc` until 100 ns after the reset ended. While `sample` is high the hold capacitor Ch follows X, and when `sample` falls at tick 28 the output keeps `vdc + Q/Cf x Cc/(Cc + Ch)` until tick 6 of the next cycle.

| Element | Size | Note |
|---|---|---|
| Cf | cap_cmim 18.2 x 18.2 um, 500 fF | top plate on the input, bottom plate on the OTA output |
| Cc | cap_cmim 25.77 x 25.77 um, 1 pF | top plate on X, bottom plate on the OTA output |
| Ch | cap_cmim 18.03 x 18.03 um, 490.5 fF | bottom plate on vss; 500 fF less the nominal output load (2.5 fF) and the switch capacitance on X and the output (7 fF) |
| Reset switch | NMOS 8/0.13 um | across Cf |
| Reset dummy | NMOS 4/0.13 um | drain and source on the input, gate on the inverted phase |
| Clamp | NMOS 2/0.13 um | X to vdc |
| Clamp dummy | NMOS 1/0.13 um | drain and source on X, gate on the inverted phase |
| Sample switch | NMOS 2/0.13 um | X to the output, no dummy |
| Phase inverters | NMOS 1/0.13 um, PMOS 2/0.13 um | two per phase: the first drives the dummy, the second the switch |

The switches are single NMOS devices, which is why vdc is limited to 0.05 V to 0.15 V: X then stays under 0.5 V at full scale. The 7 fF taken off Ch are a fit, not a capacitance. They were fitted to the gain bench at tt before the trim, which read -0.23 % with no load (and a 0 to 10 fF load range). They stand for about 10 fF of switch capacitance on X and the output, less the sample switch's charge, which adds about +0.17 % of gain at tt, and the OTA's finite gain (review P4). The fit is redone on the gain bench after extraction. With it, a channel with the nominal load reads about -0.1 % at tt.

## Readout

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 V to 1.32 V |
| ibias | input | bias current, 10 uA into the block |
| vref | input | OTA non-inverting input, 0.3 V |
| vdc | input | clamp level, 0.05 V to 0.15 V |
| in1, in2 | inout | charge inputs (virtual grounds), 2 pF source each |
| out1, out2 | output | CDS outputs, valid from tick 28 to tick 6 of the next cycle; load 0 to 5 fF each, 2.5 fF nominal |
| rst, clamp, sample | input | phases, asserted high, 1.2 V logic |

The port order of `.subckt readout` is vdd, vss, ibias, vref, vdc, in1, in2, out1, out2, rst, clamp, sample. The load on out1 and out2 is stated because it sits in parallel with Ch while the sample switch is closed: 5 fF moves the gain by 0.33 %. The nominal 2.5 fF is counted in Ch, and the gain and settle benches run channel 1 with no load and channel 2 with 5 fF.

The bias block `readout_bias` is the bias of `readout_ota`, with one change. The stage-2 loads of both channels (32 units of 25/0.7 um each) hang on pbias, and a full-scale step at the outputs kicks pbias by about 25 mV through their gate-drain capacitance. With the 5 uA pbias diode of the OTA cell, pbias recovered with a time constant near 100 ns, and settling took 253 ns at tt and 254 ns at ss_hot. Holding only the load gates on an ideal copy of pbias gave 178 ns at ss_hot, holding only the tail gates 252 ns, so it is the load current that disturbs the output. The pbias branch (MNB2, its cascode MNB2C and the diode MPB1) of the shared bias therefore has six units (`pbias_units` in the spec, 30 uA), which brought settling to 152 ns at tt and 172 ns at ss_hot with both channels stepping. The bias then draws about 50 uA, 25 uA per channel. These runs were made on the schematic with ngspice before the six units were built (decks not kept), and before the change of the bias described under Start-up.

## Start-up

The bias comes up from ibias along one chain. MNB1 is the diode on the 10 uA input, and MNB3 copies its current into the PMOS diode MPBC, which sets vcp. MPB2 is a copy of MPBC on the same gate and feeds the NMOS diode MNBC, which sets vcn. The pbias branch comes last: MNB2 pulls its current through the cascode MNB2C, whose gate is vcn, out of the PMOS diode MPB1. No line needs a line further down the chain, so the bias has no off state to sit in. Before this change MPB2 was a copy of MPB1 with its gate on pbias, so vcn waited for pbias and pbias waited for vcn. At ss, -40 C, 1.08 V that bias stayed off after a 1 us ramp for 16.6 us in the readout and 25.7 us in the OTA cell, until leakage had charged vcn.

`tests/startup.test` starts each cell with every node at 0 V and the 10 uA already flowing into ibias, and brings the supply up by a 1 us ramp or by a 1 ns step. `readout_ota` runs in unity feedback and the readout with both channels in their reset phase. The cases are ss, -40 C, 1.08 V, ff, 85 C, 1.08 V and tt, 27 C, 1.2 V, all with typical passives, so the test makes 12 runs of the design. A run passes when ibias, vcn, vcp and pbias all meet these limits:

| Check | Limit |
|---|---|
| Each line against its operating point, at every time step from 1 us after the supply is up | 2 % |
| Operating point against the end of the transient, 10 us after the supply is up | 0.2 % |
| Movement of the transient over its last 5 us | 0.2 % |
| Operating point against a lone copy of the line's diode at its own current (10 uA for MNB1, 5 uA for MPBC, MNBC and one unit of MPB1) | 10 % |

The last three rows make sure that the operating point used as the reference is the true one. An operating point in the off state, or the false point described below, lies hundreds of millivolts from the diode copies, and one that the transient never reaches is not the point the circuit settles to. Two copies of the design, made by the test, must fail the same checks at ss, -40 C, 1.08 V in both cells. In the old bias (MPB2 back on pbias with the bias_p size of `design/readout_ota.sizes.json`), vcn and pbias are still off 10 us after the ramp and after the step. In a copy without MPB2, the operating point itself has vcn off. The 18 runs of the test took between 1.1 and 1.8 CPU minutes in three runs of `tclsh tests/all.tcl -nosignoff -file startup.test` on the working tree over commit da82233, depending on the load of the machine.

The plain .op can't be trusted on the readout at -40 C. Its outputs out1 and out2 see only Ch and the open sample switches at DC, so gmin and source stepping fail, and ngspice's transient fallback then returns a false point with pbias and vcp near 0 V (the grid below). The decks therefore set `.option rshunt=1e12`, which puts 1 TOhm from every node to ground. With it .op converges by gmin stepping in every run and matches the settled transient, and the shunts draw about 1 pA per node against branch currents of 5 uA. A .nodeset at the settled values does not help without the shunts, and the decks use none. Each run has one ngspice thread, which `habsize::spice::run` sets in the `.spiceinit` it copies.

`make startup-grid` runs the same checks on both cells at 18 cases (tt, ss and ff at -40, 27 and 85 C and at 1.08 V and 1.32 V, typical passives) and three supply shapes (1 us ramp, 100 us ramp, 1 ns step). Each run has its own folder under `build/startup_grid/`, and four ngspice processes run at a time. Each transient runs 10 us past the end of the rise, with time steps of at most 5 ns for the 1 us ramp and the step and 50 ns for the 100 us ramp. Times are those of the first time step inside the band, so they are late by at most one step.

The table below is written by `make startup-grid` and was last run on 2026-12-24 on the working tree over commit da82233. Its 144 ngspice runs took 2.5 minutes, 4 at a time, and 9.5 CPU minutes. An entry is the time in us from the supply reaching its final value until the slowest bias line, named, stays within 2 % of the operating point. An entry of 0 means that every line was inside when the supply was up, and it gives the largest deviation of any line from then on. The last two columns are for the plain .op, without the shunt resistors. They say whether it converged without ngspice's transient fallback and whether it matched the end of all three transients to 0.2 %. Every line of every run is in `build/startup_grid/settle.csv`.

| Case | OTA cell, 1 us ramp | OTA cell, 100 us ramp | OTA cell, step | readout, 1 us ramp | readout, 100 us ramp | readout, step | OTA cell, plain .op | readout, plain .op |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C, 1.08 V | 0 (0.34 % pbias) | 0 (0.00 % pbias) | 0.24 (pbias) | 0 (0.58 % vcn) | 0 (0.01 % vcn) | 0.33 (vcp) | converged, true | converged, true |
| tt, -40 C, 1.32 V | 0 (0.30 % pbias) | 0 (0.00 % pbias) | 0.21 (pbias) | 0 (0.62 % vcn) | 0 (0.01 % vcn) | 0.28 (vcp) | converged, true | converged, true |
| tt, 27 C, 1.08 V | 0 (0.37 % vcp) | 0 (0.00 % vcp) | 0.23 (pbias) | 0 (0.71 % vcn) | 0 (0.01 % vcn) | 0.31 (vcp) | converged, true | converged, true |
| tt, 27 C, 1.32 V | 0 (0.33 % pbias) | 0 (0.00 % pbias) | 0.20 (pbias) | 0 (0.75 % vcn) | 0 (0.01 % vcn) | 0.24 (vcn) | converged, true | converged, true |
| tt, 85 C, 1.08 V | 0 (0.42 % vcp) | 0 (0.00 % vcp) | 0.21 (pbias) | 0 (0.89 % vcn) | 0 (0.01 % vcn) | 0.27 (vcn) | converged, true | converged, true |
| tt, 85 C, 1.32 V | 0 (0.37 % vcn) | 0 (0.00 % pbias) | 0.18 (pbias) | 0 (0.87 % vcn) | 0 (0.01 % vcn) | 0.27 (vcn) | converged, true | converged, true |
| ss, -40 C, 1.08 V | 0 (0.36 % pbias) | 0 (0.00 % pbias) | 0.28 (pbias) | 0 (0.60 % vcp) | 0 (0.01 % vcn) | 0.37 (vcp) | converged, true | fallback, false point |
| ss, -40 C, 1.32 V | 0 (0.32 % pbias) | 0 (0.00 % pbias) | 0.24 (pbias) | 0 (0.59 % vcn) | 0 (0.01 % vcn) | 0.32 (vcp) | converged, true | fallback, false point |
| ss, 27 C, 1.08 V | 0 (0.43 % vcp) | 0 (0.00 % vcp) | 0.26 (pbias) | 0 (0.88 % vcp) | 0 (0.01 % vcp) | 0.37 (vcp) | converged, true | converged, true |
| ss, 27 C, 1.32 V | 0 (0.35 % pbias) | 0 (0.00 % pbias) | 0.23 (pbias) | 0 (0.71 % vcn) | 0 (0.01 % vcn) | 0.29 (vcp) | converged, true | converged, true |
| ss, 85 C, 1.08 V | 0 (0.51 % vcp) | 0 (0.00 % vcp) | 0.24 (pbias) | 0 (1.30 % vcp) | 0 (0.01 % vcp) | 0.32 (vcp) | converged, true | converged, true |
| ss, 85 C, 1.32 V | 0 (0.37 % pbias) | 0 (0.00 % pbias) | 0.21 (pbias) | 0 (0.84 % vcn) | 0 (0.01 % vcn) | 0.27 (vcn) | converged, true | converged, true |
| ff, -40 C, 1.08 V | 0 (0.31 % pbias) | 0 (0.00 % pbias) | 0.21 (pbias) | 0 (0.61 % vcn) | 0 (0.01 % vcn) | 0.29 (vcp) | converged, true | converged, true |
| ff, -40 C, 1.32 V | 0 (0.29 % vcn) | 0 (0.00 % vcn) | 0.18 (pbias) | 0 (0.66 % vcn) | 0 (0.01 % vcn) | 0.22 (vcn) | converged, true | converged, true |
| ff, 27 C, 1.08 V | 0 (0.34 % pbias) | 0 (0.00 % pbias) | 0.20 (pbias) | 0 (0.73 % vcn) | 0 (0.01 % vcn) | 0.23 (vcn) | converged, true | converged, true |
| ff, 27 C, 1.32 V | 0 (0.34 % vcn) | 0 (0.00 % vcn) | 0.17 (pbias) | 0 (0.80 % vcn) | 0 (0.01 % vcn) | 0.24 (vcn) | converged, true | converged, true |
| ff, 85 C, 1.08 V | 0 (0.36 % vcp) | 0 (0.00 % pbias) | 0.18 (pbias) | 0 (0.88 % vcn) | 0 (0.01 % vcn) | 0.28 (vcp) | converged, true | converged, true |
| ff, 85 C, 1.32 V | 0 (0.39 % vcn) | 0 (0.00 % vcn) | 0.15 (pbias) | 0 (0.92 % vcn) | 0 (0.01 % vcn) | 0.28 (vcn) | converged, true | converged, true |
| Worst | 0 (0.51 % vcp, ss, 85 C, 1.08 V) | 0 (0.00 % vcp, ss, 85 C, 1.08 V) | 0.28 (pbias, ss, -40 C, 1.08 V) | 0 (1.30 % vcp, ss, 85 C, 1.08 V) | 0 (0.01 % vcn, ff, 85 C, 1.32 V) | 0.37 (vcp, ss, 27 C, 1.08 V) | | |

Every run passes the checks of `tests/startup.test`. With the shunt resistors .op converged without the transient fallback in all 108 runs. Without them it fell back in 2 of the 36 cases (readout at ss, -40 C, 1.08 V, readout at ss, -40 C, 1.32 V) and landed on a false point in 2 (readout at ss, -40 C, 1.08 V, readout at ss, -40 C, 1.32 V).

## Phase sequencer

`rtl/phase_sequencer.v` drives the phases from a 50 MHz clock, so one CDS cycle is 50 ticks of 20 ns. The benches run its Verilator build (`make sequencer`, with ngspice's vlnggen script) through d_cosim; `bench/sequencer.inc` holds the clock, the reset and the bridges, and tick n starts at 20 + 20 n ns. The clock is a digital oscillator (d_osc), so its edges set no analog breakpoints. With the analog pulse clock it replaced, whose 0.1 ns edges each cut the time step to 10 ps, one transient of the level bench on the extracted readout took 2135 timepoints instead of 961. The include also holds rst, clamp and sample closed for the first 0.5 ns, before the sequencer's own reset at 1 ns, so that no node of the readout floats in the operating point. With the inputs, X and the outputs floating, the operating point of the level bench's deck took 1000 to 4000 iterations, by gmin stepping or, where that failed, by source stepping, and it takes 640 to 1100 with them held. These counts are from single runs outside CI on 2026-12-25, at vdc 0.15 V, on four mismatch samples of the extracted readout (tt, ss_hot twice, ff_cold).

| Tick | Event |
|---|---|
| 0 | rst and clamp asserted |
| 6 | sample asserted while the clamp holds X |
| 8 | rst released |
| 13 | clamp released (the guard of 5 ticks is a parameter) |
| 15 | xfer asserted: the bench's charge arrives; xfer falls at tick 0 |
| 28 | sample released |

`make sequencer-test` runs the Icarus testbench `rtl/tb/phase_sequencer_tb.v`, which checks every edge, the order of the phases and the guards over several cycles and after a reset in mid-cycle, for the table above and for a second parameter set.

## Benches

| Bench | What it does | Figures |
|---|---|---|
| `bench/settle.sp` | full-scale charge on both channels in cycles 0 and 1, and on out2 alone in cycle 2 with channel 1 idle, the metering step scaled so that 250 fC arrive at every capacitor corner; time from the xfer edge to the last entry into 0.1 % of the step, with the final value taken 1 ns before the sample's own falling edge, vdc 0.05 V and 0.15 V | t_ns (6 values), step_mv, sample_fall_ns |
| `bench/gain.sp` | 25 % and 75 % of full scale through the bench's own cap_cmim in cycles 2 and 3; slope against Csrc/Cf x Cc/(Cc + Ch) from the nominal values, read 40 ns after tick 28 and 10 ns before tick 6 of the next cycle, both vdc ends; also 10 ns before the sample release, while the output still tracks X | error_pct (8 values), error_signed_pct, gain_mv_fc, error_tracking_pct |
| `bench/level.sp` | zero charge, out1 - out2 40 ns after tick 28 of the first cycle and 10 ns before tick 6 of the second, both vdc ends; the reading of largest magnitude is the sample's value | mismatch_mv, mismatch_reading_mv, level_offset_mv |
| `bench/supply.sp` | full-scale charge, supply current over the second cycle (bias and ibias included), halved | channel_ua |
| `bench/order.sp` | the clamp release swept over 80 ns and 40 ns before, at, and 40 ns and 100 ns after the reset end, one cycle each, zero charge | clamp_after_reset_ns, level_mv, shift_mv |
| `bin/habsize bench loop` | Tian's probe at each channel's input, cut inside the readout's netlist (findings R1 and R2): amplify phase at four output levels and reset phase | pm_deg, ugf_mhz, ota_gain_db, ota_gain_end_db, reset_ugf_mhz |
| `bin/habsize bench psrr` | AC from vdd to each output in the tracking phase, with the CDS transfer 2 sin(pi f dt) at 1 MHz and dt = 300 ns | db_1mhz, psr_ac_db |
| `bin/habsize bench noise` | .noise at each output in the static phase (reset and clamp open, sample closed) from 100 Hz to 100 GHz, with the CDS weighting 4 sin^2(pi f dt) and the clamp's kT/C from the capacitance at X and the hold node (`doc/noise.md`) | out_uv, corner_khz, ota_cds_uv, clamp_uv, cx_pf, raw_uv |

Every bench that uses the sequencer measures the first sample edge, so a sequencer library that failed to load stops the run instead of leaving all phases low.

Before a bench prints any figure it checks the operating point it started from. `bench/bias_check.inc` places copies of the three bias diodes (MPB1 for pbias, MPBC for vcp, MNBC for vcn), each at the 5 uA branch current and on a supply of its own, and every bench holds the readout's pbias, vcp and vcn within 80 mV (`bias_window` in the spec) of their copies. The transient benches also hold both OTA outputs within 80 mV of vref 10 ns before the reset opens in every cycle they read, and the loop bench holds them in its reset phase, where the reset switch is the only DC path. A bench that finds a line off prints the line, its value and its reference, and stops without a figure, so the row fails. On the schematic the lines sit within 4 mV (pbias), 38 mV (vcp) and 22 mV (vcn) of their copies at the three sign-off corners, and at most 47 mV (vcp at ff, 85 C, 1.32 V) at the other cases of `habsize size`. A tenth of ibias moves pbias by 87 mV, vcp by 259 mV and vcn by 166 mV, and the false operating point of the start-up section is 0.6 V to 0.8 V away. `tests/benches.test`, `tests/cut.test` and `tests/loop.test` plant a line 70 mV and 90 mV off on both sides, ibias at a tenth and a reset that never closes, and see each bench refuse or measure as it should.

The settle bench takes the sample's falling edge of each measured cycle from the simulation and judges the 0.1 % band only up to it. It refuses to print t_ns unless the output has stayed in the band for 60 ns (`hold_min`) when the sample opens. With the sample released at tick 24 instead of 28, the old bench read 180.1 ns at every corner, the release instant itself. The planted change (`tests/cases/settle_early_release.patch`, applied to a copy of the sequencer) is refused on the schematic at tt, where out2 alone has been settled for 53 ns when the sample opens. `tests/benches.test` runs each deck on an ideal readout (`tests/cases/readout_ideal.spice`) whose answers were worked out by hand, and `tests/cut.test` holds the netlist cut and the command benches.

## Figures after extraction

The readout is drawn by `layout/readout.py`: two channels, the second mirrored, on either side of the shared bias, joined by Metal5 buses under them, 250.8 x 348.2 um (87308 um2). In each channel the OTA's rows stand as in `readout_ota` without its bias, then the Miller capacitor, Cf, the phase drivers, the switches with their dummies, Cc and, 10 um above it, Ch. All three cells pass the kit's DRC and LVS in sign-off. From `signoff run signoff/readout.toml` in the clean-clone CI of commit 00cbbc2 (2026-12-25; the readout extracted with capacitance only, `doc/extraction.md`; 30 mismatch samples at each corner):

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Settling, t_ns, both channels stepped | 100.5 to 100.7 | 132.2 to 133.2 | 115.6 to 115.9 | 200 |
| Settling, t_ns, out2 alone | 124.9 to 125.1 | 161.5 to 162.3 | 91.6 to 91.7 | 200 |
| Gain error, error_pct, worst | 0.34 | 0.64 | 0.79 | 1 |
| Supply per channel, uA | 285.2 | 282.2 | 290.3 | 400 |
| Reset-phase margin, deg | 61.0 | 61.8 | 58.2 | 55 |
| Amplify-phase margin, deg | 87.3 to 87.6 | 87.4 to 87.7 | 87.2 to 87.6 | 55 |
| OTA gain at the slope points, dB | 73.8, 74.9 | 71.2, 72.1 | 76.4, 77.6 | 70 (stretch) |
| Output noise after CDS, out_uv, uV rms | 574.3 | 591.4 | 543.3 | 700 |
| OTA 1/f corner, corner_khz, kHz | 595.5 | 611.9 | 576.8 | 100 (stretch) |
| PSRR at 1 MHz after CDS, dB | 13.9 | 13.7 | 13.7 | 40 (stretch) |
| DC level mismatch, mean -/+ 3 sigma, mV | -0.19 / +0.16 | -0.14 / +0.12 | -0.25 / +0.21 | 5 |

The row `phase_margin_crossings` runs the loop bench at ss_hot_bcs and ff_hot_low_bcs, ss and ff transistors at 85 C and 1.08 V with bcs capacitors and resistors. The same run read a reset-phase margin of 53.1 deg at ss_hot_bcs and 53.7 deg at ff_hot_low_bcs, under the 55 deg row (Not met yet), and amplify-phase margins of 84.1 to 84.7 deg.

The gain error by reading and corner, and the R and C figures beside these, are in `doc/extraction.md`. No operating point of this run needed ngspice's transient fallback. Before the sequencer include held the phases closed at t = 0, the CI run of commit 234cae5 needed it for one operating point each of the gain and settle benches at ss_hot and for ten operating points of the level bench. The bias and reset checks passed in every run that gave a figure.

## Figures on the schematic

These figures are from before the readout was drawn, with Ch trimmed for the schematic (7 fF), a 0.5 ns step and the level read in the second cycle. From `signoff run signoff/readout.toml` in the `make test` run of commit 4c56cb0 (2026-12-24; schematic of the readout; 30 mismatch samples at tt):

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Settling, t_ns, both channels stepped | 103.6 to 103.8 | 137.3 to 138.2 | 114.7 to 114.9 | 200 |
| Settling, t_ns, out2 alone | 127.2 to 127.4 | 163.8 to 164.7 | 93.5 | 200 |
| Gain error, error_signed_pct, no load | +0.07 to +0.09 | +0.10 to +0.11 | +0.01 to +0.03 | magnitude 1 |
| Gain error, error_signed_pct, 5 fF load | -0.25 to -0.26 | -0.19 to -0.20 | -0.34 to -0.36 | magnitude 1 |
| Absolute gain, mV/fC | 1.330 to 1.334 | 1.331 to 1.335 | 1.329 to 1.334 | none |
| Supply per channel, uA | 285.0 | 282.0 | 290.2 | 400 |
| PSRR at 1 MHz after CDS, dB | 14.2 | 14.1 | 14.0 | 40 (stretch) |
| Output noise after CDS, out_uv, uV rms | 574.7 | 588.7 | 547.1 | 700 |
| OTA 1/f corner, corner_khz, kHz | 595.7 | 612.1 | 577.0 | 100 (stretch) |
| DC level mismatch, mean -/+ 3 sigma, mV | -0.12 / +0.11 | | | 5 |

The two noise rows are from single runs of `bin/habsize bench noise` on 2026-12-24 (`doc/noise.md`), not from the run above; sign-off's run in the clean-clone CI of commit 94f9555 read out_uv from 547.11 to 588.71 uV and corner_khz from 577 to 612.1 kHz over the three corners.

The readings after tick 28 and before tick 6 of the next cycle agree within 0.01 % of gain and 0.001 mV of level. At tt the level sits about 4 mV under vdc in both channels, from the charge of the switches on X.

Against the run before the change of the bias, settling moved from 152.2, 171.7 and 128.5 ns at tt, ss_hot and ff_cold, with both channels stepping, to the worst of both patterns above. vcn no longer follows the pbias kick, so the both-channel pattern settles 23 to 48 ns sooner and out2 alone is now the slow pattern at tt and ss_hot (review B1). The mismatch moved from -0.19 / +0.19 mV. The bias copies of the operating-point check add devices to every deck, so each sample draws its mismatch differently, and vcn's own mismatch is shared by both channels either way. The supply moved by 2 uA, the gain error by 0.02 % at most.

The loop of the readout on the schematic before the layout, from `signoff sim signoff/readout.toml loop_readout --schematic` (the bench now named `loop`) at each corner (both channels read the same):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Reset-phase margin, deg | 63.4 | 64.1 | 60.7 |
| Amplify-phase margin, deg | 87.9 to 88.3 | 88.0 to 88.4 | 87.8 to 88.3 |
| Amplify crossover, MHz | 7.56 to 7.69 | 6.01 to 6.17 | 9.76 to 9.90 |
| OTA gain at the slope points, dB | 73.8, 74.9 | 71.2, 72.1 | 76.4, 77.6 |

At ff, 85 C, 1.08 V with typical capacitors, `bin/habsize bench loop`, run once before the change of the bias outside sign-off with a header for that case on the same schematic, read 60.5 deg of reset margin; the review's own probe read 55.7 deg there with the capacitors at bcs (review P1), where the extracted readout fails the 55 deg row (Not met yet).

The reset margin of the readout is 5 deg below that of `readout_ota` with its own bias (68.6 deg at tt). A copy of the readout with one channel and a one-unit pbias branch reads the OTA cell's margins within 0.05 deg (`tests/cut.test`, bench-loop-cut), so the difference comes from the shared, stiffer pbias and not from the cut: the pbias swing through the stage-2 load's gate-drain capacitance gives the OTA alone a little local feedback that helps its reset margin. Since the readout is drawn, the phase-margin row judges the readout's own loop on its extraction.

## Settling with one channel idle

The shared pbias and vcn are kicked differently when both channels step and when one steps alone, so the settle bench runs both patterns (review B1). `make -j4 settle-patterns` runs the bench on the schematic with the bias as built and with MPB2 back on pbias, the connection before the change, on the same sizes. Worst t_ns over both vdc ends, from its run on the design of this change (2026-12-24):

| Case | Bias | Both channels stepped | out2 alone, channel 1 idle | Row figure |
|---|---|---|---|---|
| ss_hot | MPB2 on pbias | 170.6 | 152.5 | 170.6 |
| ss_hot | MPB2 on vcp | 138.2 | 164.7 | 164.7 |
| ff, 85 C, 1.08 V | MPB2 on pbias | 172.4 | 118.4 | 172.4 |
| ff, 85 C, 1.08 V | MPB2 on vcp | 145.1 | 130.6 | 145.1 |

With MPB2 on pbias, a full-scale step on both outputs kicked pbias and with it vcn, which lengthened the end of the settling; with one channel the smaller kick shortened it. With MPB2 on vcp, vcn stays put and the pbias kick alone sets the tail. The worst case improves at both cases, but at ss_hot it is now the pattern with one channel idle, which the bench did not run before this change.

## Clamp order

`bench/order.sp`, from `signoff sim signoff/readout.toml order --schematic` at each corner on the design of this change, gives the shift of the held level against the clamp released 100 ns after the reset end:

| Clamp release after the reset end | tt | ss_hot | ff_cold |
|---|---|---|---|
| -80 ns | 1.64 mV | 1.12 mV | 2.33 mV |
| -40 ns | 2.17 mV | 1.50 mV | 3.07 mV |
| 0 ns | 0.42 mV | 0.19 mV | 0.83 mV |
| 40 ns | 0.05 mV | 0.02 mV | 0.06 mV |

A clamp that opens while the reset is still closed lets the reset switch's charge and the OTA's recovery from it pass through Cc to the held level. The shift is common to both channels, so the mismatch row can't see it (finding R7); the sequencer's testbench catches the order instead (fault clamp_early). At the nominal 100 ns guard the level is 0.05 mV or less from where a longer guard would put it.

## Not met yet

- PSRR at 1 MHz is 14 dB against the 40 dB stretch row. Before the CDS transfer the output carries 0.12 of the supply signal at 1 MHz (18.5 dB at tt).
- The reset margin of the extracted readout is 58.2 deg at ff_cold with C only and 56.9 deg with R and C, above the 55 deg row but under the 65 deg target of the budget. At ss, 85 C, 1.08 V and at ff, 85 C, 1.08 V, both with bcs capacitors and resistors, the extracted readout fails the 55 deg row (`phase_margin_crossings`, listed). The figures are under Figures after extraction.
- The wiring capacitance on X, on the outputs and across Cf is over the gain budget's allowances (`doc/extraction.md`); the trim of Ch holds the gain row instead, with 0.2 % left at ff_cold.
- The sample switch's charge adds about +0.17 % of gain at tt, over its 0.15 % budget line; the Ch fit hides it in the held figure, and `error_tracking_pct` shows it.
- The OTA's 1/f corner is about 600 kHz against the 100 kHz stretch row, set by the 3.04/0.5 um mirror units; `doc/noise.md` gives the budget and the levers.
