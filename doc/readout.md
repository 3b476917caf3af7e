# The readout channel and the two-channel readout

Each channel integrates the charge that arrives at its input on a 500 fF MIM feedback capacitor, and a correlated double sampler turns the integrator's output step into a level on a hold capacitor. The two channels of `readout` share one bias block, fed by 10 uA at `ibias`. Everything here is the schematic that `habsize size` writes from `specs/readout.tcl` (`design/readout_channel.spice`, `design/readout.spice`); the layout of both cells comes in the next issue.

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

The bias block `readout_bias` is the bias of `readout_ota`, with one change. The stage-2 loads of both channels (32 units of 25/0.7 um each) hang on pbias, and a full-scale step at the outputs kicks pbias by about 25 mV through their gate-drain capacitance. With the 5 uA pbias diode of the OTA cell, pbias recovered with a time constant near 100 ns, and settling took 253 ns at tt and 254 ns at ss_hot. Holding only the load gates on an ideal copy of pbias gave 178 ns at ss_hot, holding only the tail gates 252 ns, so it is the load current that disturbs the output. The pbias branch (MNB2, its cascode MNB2C and the diode MPB1) of the shared bias therefore has six units (`pbias_units` in the spec, 30 uA), and settling is 152 ns at tt and 172 ns at ss_hot. The bias then draws about 50 uA, 25 uA per channel. These runs were made on the schematic with ngspice before the change was built (decks not kept).

## Phase sequencer

`rtl/phase_sequencer.v` drives the phases from a 50 MHz clock, so one CDS cycle is 50 ticks of 20 ns. The benches run its Verilator build (`make sequencer`, with ngspice's vlnggen script) through d_cosim; `bench/sequencer.inc` holds the clock, the reset and the bridges, and tick n starts at 20 + 20 n ns.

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
| `bench/settle.sp` | full-scale charge in two cycles, the metering step scaled so that 250 fC arrive at every capacitor corner; time from the xfer edge to the last entry into 0.1 % of the step, at the output while sampling, vdc 0.05 V and 0.15 V | t_ns (4 values) |
| `bench/gain.sp` | 25 % and 75 % of full scale through the bench's own cap_cmim in cycles 2 and 3; slope against Csrc/Cf x Cc/(Cc + Ch) from the nominal values, read 40 ns after tick 28 and 10 ns before tick 6 of the next cycle, both vdc ends; also 10 ns before the sample release, while the output still tracks X | error_pct (8 values), error_signed_pct, gain_mv_fc, error_tracking_pct |
| `bench/level.sp` | zero charge, out1 - out2 at the same two instants and both vdc ends; the reading of largest magnitude is the sample's value | mismatch_mv, mismatch_reading_mv, level_offset_mv |
| `bench/supply.sp` | full-scale charge, supply current over the second cycle (bias and ibias included), halved | channel_ua |
| `bench/order.sp` | the clamp release swept over 80 ns and 40 ns before, at, and 40 ns and 100 ns after the reset end, one cycle each, zero charge | clamp_after_reset_ns, level_mv, shift_mv |
| `bin/habsize bench loop` | Tian's probe at each channel's input, cut inside the readout's netlist (findings R1 and R2): amplify phase at four output levels and reset phase | pm_deg, ugf_mhz, ota_gain_db, ota_gain_end_db, reset_ugf_mhz |
| `bin/habsize bench psrr` | AC from vdd to each output in the tracking phase, with the CDS transfer 2 sin(pi f dt) at 1 MHz and dt = 300 ns | db_1mhz, psr_ac_db |

Every bench that uses the sequencer measures the first sample edge, so a sequencer library that failed to load stops the run instead of leaving all phases low. `tests/benches.test` runs each deck on an ideal readout (`tests/cases/readout_ideal.spice`) whose answers were worked out by hand, and `tests/cut.test` holds the netlist cut and the command benches.

## Figures on the schematic

From `signoff run signoff/readout.toml` on 2026-12-24 (schematic of the readout; 30 mismatch samples at tt):

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Settling, t_ns, worst | 152.2 | 171.7 | 128.5 | 200 |
| Gain error, error_signed_pct, no load | +0.06 to +0.07 | +0.09 | +0.01 to +0.02 | magnitude 1 |
| Gain error, error_signed_pct, 5 fF load | -0.27 | -0.21 to -0.22 | -0.35 to -0.37 | magnitude 1 |
| Absolute gain, mV/fC | 1.330 to 1.334 | 1.330 to 1.335 | 1.328 to 1.334 | none |
| Supply per channel, uA | 285.0 | 284.2 | 288.0 | 400 |
| PSRR at 1 MHz after CDS, dB | 14.3 | 14.2 | 14.1 | 40 (stretch) |
| DC level mismatch, mean -/+ 3 sigma, mV | -0.19 / +0.19 | | | 5 |

The readings after tick 28 and before tick 6 of the next cycle agree within 0.01 % of gain and 0.001 mV of level. At tt the level sits about 4 mV under vdc in both channels, from the charge of the switches on X.

The loop of the readout, from `signoff sim signoff/readout.toml loop_readout --schematic` at each corner (both channels read the same):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Reset-phase margin, deg | 63.5 | 64.1 | 60.8 |
| Amplify-phase margin, deg | 87.8 to 88.2 | 88.0 to 88.3 | 87.6 to 88.1 |
| Amplify crossover, MHz | 7.53 to 7.66 | 6.01 to 6.17 | 9.68 to 9.82 |
| OTA gain at the slope points, dB | 73.8, 74.9 | 71.1, 72.0 | 76.5, 77.7 |

At ff, 85 C, 1.08 V with typical capacitors, `bin/habsize bench loop`, run once outside sign-off with a header for that case on the same schematic, reads 60.5 deg of reset margin; the review's own probe read 55.7 deg there with the capacitors at bcs (review P1), which is the passives crossing that `habsize verify` will run.

The reset margin of the readout is 5 deg below that of `readout_ota` with its own bias (68.5 deg at tt). A copy of the readout with one channel and a one-unit pbias branch reads the OTA cell's margins within 0.05 deg (`tests/cut.test`, bench-loop-cut), so the difference comes from the shared, stiffer pbias and not from the cut: the pbias swing through the stage-2 load's gate-drain capacitance gives the OTA alone a little local feedback that helps its reset margin. The phase-margin row of sign-off is still held on `readout_ota` after extraction (64.3 deg at ff_cold) until the readout is drawn, because a row on an undrawn cell can't pass.

## Clamp order

`bench/order.sp`, from `signoff sim signoff/readout.toml order --schematic` at each corner, gives the shift of the held level against the clamp released 100 ns after the reset end:

| Clamp release after the reset end | tt | ss_hot | ff_cold |
|---|---|---|---|
| -80 ns | 1.65 mV | 1.13 mV | 2.34 mV |
| -40 ns | 2.17 mV | 1.51 mV | 3.08 mV |
| 0 ns | 0.42 mV | 0.19 mV | 0.83 mV |
| 40 ns | 0.05 mV | 0.02 mV | 0.06 mV |

A clamp that opens while the reset is still closed lets the reset switch's charge and the OTA's recovery from it pass through Cc to the held level. The shift is common to both channels, so the mismatch row can't see it (finding R7); the sequencer's testbench catches the order instead (fault clamp_early). At the nominal 100 ns guard the level is 0.05 mV or less from where a longer guard would put it.

## Not met yet

- PSRR at 1 MHz is 14 dB against the 40 dB stretch row. Before the CDS transfer the output carries 0.12 of the supply signal at 1 MHz (18.5 dB at tt).
- The reset margin of the readout is 60.8 deg at ff_cold and 64.1 deg at ss_hot, above the 55 deg row but under the 65 deg target of the budget, and 55.7 deg in the review's probe at ff, 85 C, 1.08 V with bcs capacitors.
- Bias start-up at ss, -40 C, 1.08 V takes tens of microseconds (review P2): the pbias branch's cascode takes its gate from vcn, which is fed from a copy of pbias. The fix changes the bias topology and waits for its own review; `tests/startup.test` holds the case as a listed miss.
- The sample switch's charge adds about +0.17 % of gain at tt, over its 0.15 % budget line; the Ch fit hides it in the held figure, and `error_tracking_pct` shows it.
- Output noise: the noise bench comes with `habsize budget`.
