# Sizing of readout_ota

## Folded-cascode OTA

The OTA is a two-stage Miller amplifier whose first stage is a folded cascode. The PMOS pair (MP1 on the inverting input, MP2 on vref) runs from a PMOS tail (MPT) and folds its drains into two NMOS sinks (MNS1, MNS2). NMOS cascodes (MNC1, MNC2) carry the difference up to a PMOS low-voltage cascode mirror (MPM1, MPM2 with their cascodes MPC1, MPC2), whose output side is the first-stage output v1. The second stage is an NMOS common source (MN5) with a PMOS current-source load (MP6). The Miller capacitor runs from the output through a rppd nulling resistor to v1.

One bias block takes the 10 uA at `ibias` into the NMOS diode MNB1, whose gate drives the sinks. MNB2 and MNB3, at half its width, mirror 5 uA into the PMOS diode MPB1 (pbias, for the tail and the stage-2 load) and into the PMOS diode MPBC (vcp, the PMOS cascode gate). MPB2, a copy of MPBC on vcp, feeds the NMOS diode MNBC, which makes vcn for the NMOS cascodes. MNB2 is cascoded by MNB2C from vcn, so that the tail follows the sinks over the corners.

vcp and vcn thus come from ibias through MNB3 alone, and pbias needs only vcn, so no branch waits for a line that it makes itself. The first bias took MPB2's gate from pbias. pbias needed MNB2C on, whose gate is vcn, and at ss, -40 C and 1.08 V that all-off state held until leakage charged vcn, for tens of microseconds after the supply came up (review P2 in `doc/design_review.rst`). The change adds no device and no current. `tests/startup.test` holds both cells to their operating point within 1 us of the supply, and `doc/readout.md` gives the start-up of all 18 cases.

## How habsize sizes it

The sizes are written by `habsize size ota -spec specs/readout.tcl`, from device tables that `habsize charac` writes. `make` runs both, draws the layout from the result and signs it off; the committed `design/readout_ota.sizes.json`, `design/readout_ota.spice` and `design/readout_bench.spice` are held equal to fresh ones by sign-off's rebuilt check.

### Device tables

`habsize charac` runs one ngspice process per device, process and temperature. It loads the models once, sets the temperature with `.temp`, and sweeps VGS from 0 to 1.2 V in 10 mV steps at a fixed VDS of 0.6 V, with one instance for each length. Each table is a CSV file in `build/charac/`:

| Column | Meaning |
|---|---|
| l_um, w_um | length, and the width of the one-finger instance |
| vgs_v, vds_v, vsb_v | bias, as magnitudes for the PMOS |
| id_a_per_um | drain current over width |
| gm_id_per_v, gm_gds | gm/ID and the intrinsic gain |
| ft_hz | gm / (2 pi cgg) |
| vth_v, vdsat_v | PSP's vth and vdss |
| cgg_f_per_um, cgd_f_per_um, cdb_f_per_um | gate capacitance with the overlaps, gate-drain capacitance, drain junction, over width |
| svg_1hz_v2um2 | input-referred 1/f noise density at 1 Hz times the gate area |

PSP's own `cgg` leaves out the overlap capacitances, which are a third of the gate capacitance at L = 0.13 um, so the tables add them (`tests/charac.test` holds the sum to an AC run within 5 %; it agrees to 0.1 % at L = 0.5 um). The build writes tables at tt 27 C, ss and ff at -40 C and 85 C, for lengths 0.13 to 3 um, and at source-bulk voltages of 0, 0.3, 0.6 and 0.9 V, because the cascodes and the pair do not sit with their source on the bulk. For 2 devices, 4 lengths and 3 corners (`habsize charac -dev "sg13_lv_nmos sg13_lv_pmos" -L "0.13 0.5 1 2" -corners "tt ss ff"`) charac takes 1.7 s on this machine, one ngspice process after another, so two cores take the same. The build's 40 tables take about 12 s.

### The spec

`specs/readout.tcl` holds the design choices: the channel's capacitors and switches, supplies and references, the targets, and for each device its gm/ID at ss, 85 C, its length, fingers and units. The choices that are not plain targets:

| Setting | Value | Why |
|---|---|---|
| sink_ratio | 1.3 | Each sink must carry 1.2 times the tail. The sinks sit at a lower VDS than MNB1, which costs them about 7 % against the mirror ratio. |
| cm_ratio | 0.83 | Miller capacitor against Cc |
| pm_guard | 3 deg | The estimate of the reset margin reads up to 4 deg above the loop bench at ff_cold |
| sink_margin, mirror_margin | 70 mV, 100 mV | VDS kept over VDSAT by the sinks and the PMOS mirror; they set vcn and vcp. MNB3 is not cascoded, so vcp follows the supply by only 0.9 and MPB2 turns the rest into current in MNBC: vcn rises with the supply, and at 85 C and 1.32 V the NMOS cascodes reach triode at 0.8 V out. 70 mV in place of 80 mV sets vcn about 9 mV lower through a wider MNBC (review B2). |
| reset switch | 8/0.13 um | Half the on-resistance of 4/0.13 um; 1.5 to 4 deg more reset margin in the scratch runs of the folded-cascode issue |
| sinks | L = 3 um | About 1 dB more DC gain at ss_hot than L = 2 um in scratch runs of habsize size, for little more capacitance on the fold nodes |
| stage 2 | gm/ID 7.6, L = 1 um | MN5 keeps 50 mV at ss_hot with the output at 0.3 V |

### The sizing

The pair width follows from gm1 and its gm/ID; the tail, the sinks, the cascodes and the mirror follow from the currents, each at its own gm/ID and source-bulk voltage. The tail and the stage-2 load hang on the pbias diode. The load has a length of its own, so its density comes from the diode's VSG. MNB1 and MNB2 take the sinks' length and density. The cascode bias diodes MNBC and MPBC are sized so that the sinks and the mirror keep VDSAT plus their margin, with each cascode's VGS taken at its own source-bulk voltage. The Miller capacitor is cm_ratio times Cc, and the nulling resistor puts its zero on the second pole of the reset phase, whose load below the switch's pole is Cc with the source and Cf.

The phase margins come first. gm1 is the largest, up to the one that gives 8 MHz of amplify crossover at ss_hot, for which some stage-2 current within the 300 uA supply target meets the reset margins: 65 deg at ss_hot and 60 deg at tt and ff_cold, each plus the guard. The stage-2 current is then the one with the best margin. The margin is not monotonic in that current, because the stage-2 gate loads v1, so the current is scanned on a log grid of 10 points; gm1 is bisected in 8 steps. The supply counts the stage-2 load's current at ff_cold, where its own length makes it 7 % higher than at ss_hot. Every width is snapped so that each finger lies on the 10 nm grid.

The estimates come from a small-signal model of the whole OTA in its channel network, solved as a complex nodal system at each frequency: every device group is a gm, a gds, its gate-source and gate-drain capacitance and its drain junction, and the tail and load gates hang on pbias with their diode. The model needed three things before it agreed with the loop bench. The fold nodes lose about 15 % of the signal current into the sinks at 100 kHz, because the NMOS cascodes have an intrinsic gain of only about 19 (a hand calculation on the operating point of the hand-tuned sizes). The load's gate-drain capacitance couples the output into pbias, which moves the load and the tail above a few MHz and took about 1.5 dB off the loop gain near crossover. The junction areas follow the kit's formulas for the number of fingers. The body effect is left out of the small-signal model but not of the bias points.

### Estimates beside the loop bench

`make netlists` runs `habsize size ota -spec specs/readout.tcl -check`, which runs the loop bench on the written netlist at six cases and prints each figure beside its estimate: the three sign-off corners, ff at 85 C and 1.08 V, where the NMOS threshold is lowest, and ff and fs at 85 C and 1.32 V, where vcn sits highest (review B2). The build's run of this change (2026-12-24), on the schematic:

| Figure | Target | tt | ss_hot | ff_cold | ff, 85 C, 1.08 V | ff, 85 C, 1.32 V | fs, 85 C, 1.32 V |
|---|---|---|---|---|---|---|---|
| Amplify crossover, estimate, MHz | 8 at ss_hot | 6.96 | 5.60 | 9.02 | 6.15 | 6.12 | 6.08 |
| Amplify crossover, loop bench, MHz | | 6.82 | 5.42 | 8.83 | 6.17 | 6.32 | 6.19 |
| Amplify margin, estimate, deg | 65 | 89.4 | 87.6 | 91.7 | 88.1 | 88.1 | 87.8 |
| Amplify margin, loop bench, deg | | 84.2 | 84.0 | 84.4 | 83.1 | 83.6 | 83.5 |
| Reset margin, estimate, deg | 65 at ss_hot, 60 | 70.3 | 68.1 | 70.3 | 67.2 | 68.3 | 68.2 |
| Reset margin, loop bench, deg | | 68.6 | 68.9 | 66.3 | 65.6 | 66.5 | 66.9 |
| DC gain, estimate, dB | 70 | 81.5 | 79.3 | 84.0 | 80.6 | 80.6 | 80.1 |
| DC gain at the slope points, loop bench, dB | | 73.8 | 71.2 | 76.5 | 71.3 | 71.6 | 72.2 |

The change of the bias moved these figures by at most 0.1 deg of margin, 0.1 MHz of crossover and 0.3 dB of gain against the run before it: MPB2 no longer loads pbias, which the small-signal model now leaves out, and the lower sink margin moved three widths by under 0.1 %.

The crossover estimates lie 3.2 % low to 3.3 % high, the reset margins 0.8 deg low to 4.0 deg high, and the amplify margins 3.6 to 7.3 deg high. `tests/size.test` holds them to the bench within 15 %, 5 deg and 8 deg.

The DC gain estimate is 7.5 to 9.3 dB high, more than a factor of 2. The model takes each gds from the tables at VDS = 0.6 V, while the sinks, the cascodes and MN5 sit at 0.1 V to 0.3 V over their VDSAT, where their output conductance is several times higher. `tests/size.test` (estimate-gain) fails on this and stands as a listed miss in `tests/misses`. Tables at a second VDS, with gds taken at each device's own VDS from the bias points, would mend it.

The supply estimate at ff_cold is 297.4 uA against 294.9 uA from an operating point, and the stage-2 load's VDSAT at ss_hot 0.139 V against 0.139 V (`tests/size.test`). The headroom estimates at ss_hot lie within 30 mV of `tests/headroom.test` (estimate-headroom): the mirror reads 100 mV against 70 mV, MN5 64 mV against 53 mV, the sinks 71 mV against 82 mV, the others closer.

## Sizes

`design/readout_ota.sizes.json`, as habsize wrote it. Each unit is a separate instance, so a role with four units is four lines in the netlist.

| Role | Devices | Unit, W/L in um | Fingers | Units a device |
|---|---|---|---|---|
| pair | MP1, MP2 | 9.92/1 | 2 | 4 |
| pair_dummy | MPD, at each end | 4.96/1 | 1 | 1 |
| tail | MPT | 23/0.5 | 5 | 5 |
| sink | MNS1, MNS2 | 41.1/3 | 6 | 4 |
| casc_n | MNC1, MNC2 | 11.8/1.2 | 2 | 4 |
| mirror | MPM1, MPM2 | 3.04/0.5 | 2 | 2 |
| casc_p | MPC1, MPC2 | 9.62/0.5 | 2 | 4 |
| stage2 | MN5 | 6.32/1 | 2 | 4 |
| load2 | MP6 | 25/0.7 | 5 | 32 |
| bias_n | MNB1 | 40.68/3 | 6 | 1 |
| bias_m | MNB2, MNB3 | 20.34/3 | 3 | 1 |
| bias_mc | MNB2C | 17.26/1 | 2 | 1 |
| bias_p | MPB1 | 18.5/0.5 | 5 | 1 |
| bias_cn | MNBC | 1.02/2 | 1 | 1 |
| bias_cp | MPBC, MPB2 | 0.67/1 | 1 | 1 |
| Miller capacitor | XCM | cap_cmim 23.47 x 23.47 | | |
| Nulling resistor | XRZ | rppd 1 x 15.79 | | |

At tt the tail carries 31.0 uA and each sink 39.9 uA, within 1.2 % of the mirror ratios (`tests/fold.test`). The sinks carry 1.26 to 1.36 times the tail over tt, ss_hot, ff_cold, ss at -40 C and ff at 85 C. The OTA draws 294.9 uA at ff_cold with the output at 0.3 V and 286.0 uA at 0.8 V, the bias branches and the 10 uA into `ibias` included (`tests/ota.test`, supply-ff-cold).

## Figures after extraction

`signoff run signoff/readout.toml` in the `make test` run of this change (2026-12-24), on the layout that `layout/readout.py` draws from the sizes (78.04 x 219.30 um), with R and C extraction. drc, lvs and pex pass. Margins in degrees, crossovers in MHz, gains in dB at the output levels 0.3, 0.425, 0.675 and 0.8 V.

| Corner | pm amplify | pm reset | ugf amplify (0.3 V) | ugf reset | Gain at 0.425 / 0.675 V | Gain at 0.3 / 0.8 V |
|---|---|---|---|---|---|---|
| tt | 83.7 to 84.0 | 66.7 | 6.67 | 35.7 | 73.7 / 74.8 | 72.1 / 74.7 |
| ss_hot | 83.4 to 83.6 | 67.3 | 5.29 | 26.6 | 71.0 / 72.0 | 68.4 / 71.2 |
| ff_cold | 84.0 to 84.3 | 64.3 | 8.64 | 49.8 | 76.3 / 77.5 | 75.1 / 77.6 |

Against the run before the change of the bias the reset margins are unchanged to 0.1 deg, the amplify crossover rose by 0.04 to 0.12 MHz and the gains moved by 0.1 dB at most. MPB2 now sits on vcp, so its gate no longer loads pbias, and the layout's bias row holds the smaller MPB2 (0.67/1 um in place of 18.5/0.5 um).

Against the loop bench on the schematic above, the wiring takes 1.6 to 2.0 deg of reset margin and 0.13 to 0.19 MHz of amplify crossover. Outside sign-off, `tests/loop.test` gives on the schematic at ff, 85 C, 1.08 V (ota-gain-ff-hot) 71.3 and 71.8 dB at the slope points, 69.1 and 70.8 dB at the ends, 65.6 deg in the reset phase and 6.17 MHz of amplify crossover; at ff, 85 C, 1.32 V 71.6 and 72.6 dB, 66.5 deg; at fs, 85 C, 1.32 V 72.2 and 73.6 dB, 66.9 deg.

With the Miller capacitor cut to a quarter (the fault miller_quarter), the reset margin falls to 3.5 deg at ff_cold on the extracted layout, and sign-off's phase_margin row catches it (the same run).

Before this sizing the loop bench set `.param vdd=1.2` itself. ngspice takes the last definition of a parameter, so that line overrode the supply that sign-off writes for each corner, and every loop figure at ss_hot and ff_cold of earlier reports was taken at 1.2 V. The bench now leaves vdd and the temperature to sign-off, and the tests that run it outside sign-off write both.

## Headroom

`tests/headroom.test` prints the least VDS - VDSAT of each device group, at 0.3 V and 0.8 V out. Values in mV, the lower of the two output levels, from the test's run on the design of this change (2026-12-24).

| Group | ss_hot | ff_cold | ss, -40 C, 1.08 V | ff, 85 C, 1.08 V | ff, 85 C, 1.32 V | fs, 85 C, 1.32 V |
|---|---|---|---|---|---|---|
| pair | 404 | 488 | 558 | 317 | 328 | 397 |
| tail | 147 | 436 | 153 | 226 | 431 | 369 |
| sink | 82 | 75 | 64 | 81 | 95 | 93 |
| casc_n | 91 | 131 | 186 | 9 | 0 | 24 |
| mirror | 70 | 82 | 58 | 72 | 91 | 94 |
| casc_p | 112 | 161 | 221 | 43 | 23 | 97 |
| stage2 | 53 | 125 | 129 | 53 | 50 | 50 |
| load2 | 141 | 424 | 184 | 141 | 382 | 382 |
| bias | 91 | 113 | 95 | 19 | 19 | 36 |

Every group keeps 50 mV at ss_hot, ff_cold and ss at -40 C. At 85 C the fast NMOS threshold takes the NMOS cascodes to 9 mV at 1.08 V and 0.5 mV at 1.32 V with the output at 0.8 V, the PMOS cascodes to 43 mV and 23 mV, and the reference diode MNB1 to 19 mV. MN5 keeps 50.0 mV at both 1.32 V cases with the output at 0.3 V, on the limit. The test stands as a listed miss in `tests/misses`. MNB1 is diode-connected, so it cannot leave saturation, but we hold the bias group to the same rule.

The two cases at 1.32 V came with the change of the bias (review B2). vcp follows the supply by only 0.9, because MNB3 is not cascoded, and MPB2 turns the rest into current in MNBC, so vcn rises with the supply. With the bias change alone the NMOS cascodes kept -8 mV at ff, 85 C, 1.32 V; the sink margin of 70 mV in place of 80 mV sets vcn about 9 mV lower and brings them to 0.5 mV, while the sinks keep 64 mV or more. The gain there meets 70 dB at the slope points (`tests/loop.test`, ota-gain-ff-hot-high and ota-gain-fs-hot-high).

The NMOS stack is the hard one. At 85 C, PSP puts the VDSAT of a weakly inverted NMOS near 0.14 V, so the sink and cascode together need about 0.39 V with their margins, while v1 sits near 0.41 V at ff. Raising v1 needs a lower gm/ID in stage 2, and that takes MN5 under 50 mV at ss_hot with the output at 0.3 V. The two figures add to a sum that depends on the NMOS threshold only. vcn comes from a strongly inverted diode, which does not follow the weakly inverted cascodes with temperature, so the fold node rises, against what the sinks need, from -40 C to 85 C, and no single size of MNBC centres it at both ends. A replica-biased cascode gate would track better. The gain at ff, 85 C still meets 70 dB at the slope points.

The VDSAT of the NMOS cascode bias diode at ss_hot is 0.271 V against 0.310 V from 2/(gm/ID), -13 % (`tests/headroom.test`, vdsat-gm-id).

## Noise

`tests/noise.test` runs ngspice .noise on the OTA in the amplify configuration at tt. The input-referred density is 623 nV/sqrt(Hz) at 1 kHz and 34.6 nV/sqrt(Hz) at 1 MHz. The channel thermal part at 1 MHz is 24.1 nV/sqrt(Hz), against 24.1 nV/sqrt(Hz) from 8kT(2/3)/gm1 x (1 + gm_sink/gm1 + gm_mirror/gm1) with the kit's thermal factor (FNTO = 1.85 for the PMOS). With the long-channel factor the hand value is 21.1 nV/sqrt(Hz). The rest of the 1 MHz figure is flicker noise and induced gate noise, so the 1/f corner lies above 1 MHz. The sinks run at gm_sink/gm1 = 3.2 with gm1 = 249 uS. The noise bench of the channel will judge the output noise after CDS.

## First cut and folded stage

The first cut was a plain two-stage amplifier with an NMOS mirror load (figures of the extracted layout, signoff run of 2026-12-23, 51.84 x 94.00 um; that loop bench still set 1.2 V at every corner). The folded stage figures are from the extracted layout as above.

| Figure | First cut | Folded stage |
|---|---|---|
| DC gain at ss_hot | 52.3 dB at 0.3 V, 53.4 dB at 0.8 V | 71.0 dB at 0.425 V, 68.3 dB at 0.3 V |
| Reset margin tt / ss_hot / ff_cold | 68.0 / 64.8 / 68.5 deg | 66.7 / 67.3 / 64.3 deg |
| Amplify crossover tt / ss_hot / ff_cold | 9.9 / 7.5 / 13.5 MHz | 6.67 / 5.29 / 8.64 MHz |
| Reset crossover ss_hot | 30.9 MHz | 26.8 MHz |
| Supply current | 209 uA at tt | 295 uA at ff_cold |
| Area | 4873 um2 | 17110 um2 |

## Targets not met

| Target | Best figure | What it trades |
|---|---|---|
| Amplify crossover at least 8 MHz at ss_hot | 5.29 MHz extracted, 5.42 MHz on the schematic | The reset margins, which habsize puts first. In scratch runs of habsize size with L = 2 um sinks (spec variants outside the repository), a 4/0.13 um reset switch gave 5.2 MHz with the margins met and the 8/0.13 um switch 5.6 MHz. On the hand-tuned sizes each MHz cost 7 to 8 deg of reset margin at every corner. On the readout's schematic the settle bench reads at most 164.7 ns at ss_hot against the 200 ns row (`doc/readout.md`); extraction has still to be run on the readout. |
| 50 mV of headroom at ff, 85 C, 1.08 V | see Headroom | see Headroom |
| 1/f corner at most 100 kHz (stretch) | above 1 MHz | Gate area of the pair and the sinks' weak inversion |

The hand-tuned sizes of the folded stage, which this sizing replaces, had 5.63 MHz of amplify crossover at ss_hot but 64.3 deg of reset margin there and 62.3 deg at ff_cold (schematic, loop bench at the corners' own supplies), and 70.4 dB of gain at ss_hot.

Two other compensations were tried on the hand-tuned sizes and dropped. Feeding the Miller capacitor to the fold node (indirect compensation) gave 79 to 84 degrees of reset margin with a 30 x 30 um capacitor, at 4.9 MHz of amplify crossover at ss_hot. With 24 x 24 um its loop gain rose above unity again near 140 MHz at ff_cold, and a resistor in series made that worse. It would also change the plan's compensation, which needs a review first.
