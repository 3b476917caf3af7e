# Sizing of readout_ota

## Folded-cascode OTA

The OTA is a two-stage Miller amplifier whose first stage is a folded cascode. The PMOS pair (MP1 on the inverting input, MP2 on vref) runs from a PMOS tail (MPT) and folds its drains into two NMOS sinks (MNS1, MNS2). NMOS cascodes (MNC1, MNC2) carry the difference up to a PMOS low-voltage cascode mirror (MPM1, MPM2 with their cascodes MPC1, MPC2), whose output side is the first-stage output v1. The second stage is an NMOS common source (MN5) with a PMOS current-source load (MP6). The Miller capacitor runs from the output through a rppd nulling resistor to v1.

One bias block takes the 10 uA at `ibias` into the NMOS diode MNB1, whose gate drives the sinks. MNB2 and MNB3, at half its width, mirror 5 uA into the PMOS diode MPB1 (pbias, for the tail and the stage-2 load) and into the PMOS diode MPBC (vcp, the PMOS cascode gate). MPB2 feeds the NMOS diode MNBC, which makes vcn for the NMOS cascodes. MNB2 is cascoded by MNB2C from vcn. Without that cascode its drain sat at pbias, 0.45 V to 0.7 V above MNB1's, and in weak inversion the drain-induced barrier lowering gave the tail 33 % more current than the mirror ratios at tt and moved it by 25 % against the sinks over the corners. The bias comes up from a supply ramp on its own, because every branch hangs from the external current (`tests/startup.test`).

Sizes live in `design/readout_ota.sizes.json`. Each unit is a separate instance, so a role with four units is four lines in the netlist.

| Role | Devices | Unit, W/L in um | Fingers | Units a device |
|---|---|---|---|---|
| pair | MP1, MP2 | 10/1 | 2 | 4 |
| pair_dummy | MPD, at each end | 5/1 | 1 | 1 |
| tail | MPT | 25/0.5 | 5 | 5 |
| sink | MNS1, MNS2 | 28.4/2 | 4 | 4 |
| casc_n | MNC1, MNC2 | 12/1.2 | 2 | 4 |
| mirror | MPM1, MPM2 | 3/0.5 | 2 | 2 |
| casc_p | MPC1, MPC2 | 10/0.5 | 2 | 4 |
| stage2 | MN5 | 5/1 | 2 | 4 |
| load2 | MP6 | 25/0.7 | 5 | 27 |
| bias_n | MNB1 | 28/2 | 4 | 1 |
| bias_m | MNB2, MNB3 | 14/2 | 2 | 1 |
| bias_mc | MNB2C | 20/1 | 2 | 1 |
| bias_p | MPB1, MPB2 | 19.5/0.5 | 5 | 1 |
| bias_cn | MNBC | 0.95/2 | 1 | 1 |
| bias_cp | MPBC | 0.7/1 | 1 | 1 |
| Miller capacitor | XCM | cap_cmim 23.5 x 23.5 | | |
| Nulling resistor | XRZ | rppd 1 x 19 | | |

At tt the tail carries 32.0 uA and each sink 40.0 uA, so each NMOS cascode carries 24 uA (`tests/fold.test`). Both lie within 2 % of the mirror ratios. The OTA draws 257 uA at ff_cold with the output at 0.3 V and 250 uA at 0.8 V, the bias branches and the 10 uA into `ibias` included (`tests/ota.test`, supply-ff-cold).

### How the sizes were chosen

We started from the plan's sizes and moved them with the loop bench and an operating-point sweep at five cases (tt, ss_hot, ff_cold, ss at -40 C and ff at 85 C with 1.08 V). These runs were made on variants of the sizes file outside the repository. The figures below that name a test or `signoff sim` come from the committed files.

- The pair stays at 10/1 um, four units a side, in weak inversion. Its tail keeps 146 mV of headroom at ss_hot.
- The sink and cascode stack hangs from the stage-2 gate, so v1 sets its room. Stage 2 was narrowed from 32 um to 20 um of gate to raise v1. Its lower edge is MN5 itself at ss_hot with the output at 0.3 V, which must keep 50 mV over its VDSAT. At 5 um a unit MN5 keeps 51 mV there.
- The DC gain is set by the NMOS side of v1. At ss_hot its output conductance is about ten times the PMOS side's, because the kit's NMOS have a low intrinsic gain and the sinks and cascodes sit near their VDSAT. Longer sinks (L = 2 um, MNB1 and MNB2 alike) and NMOS cascodes at L = 1.2 um bought about 1.7 dB. MN5 dominates the stage-2 output conductance, so a longer stage-2 load bought only 0.3 to 0.5 dB.
- A narrower mirror (3/0.5 um against 10/0.5 um) moves the mirror pole up and gave about 2 degrees of reset margin. It also raises the mirror's VSG, which gives the PMOS cascode stack about 40 mV more room at ff, 85 C. A longer mirror gave still more room but cost 10 to 15 degrees of reset margin.
- Stage 2 carries about 145 uA so that the second pole keeps up with the reset-phase crossover.
- Halving the bias branches to 5 uA and cascoding MNB2 made the tail follow the sinks: the sink-to-tail ratio now stays between 1.22 and 1.32 over the five cases, against 0.93 to 1.16 before. The tail no longer rises at ff_cold, so the spread of the crossover over the corners shrank: before, ff_cold had 61.9 MHz of reset crossover for 5.83 MHz of amplify crossover at ss_hot, and now 53.2 MHz for 5.63 MHz (`signoff sim`, schematic). It also lowered the supply current at ff_cold from 282 uA to 257 uA.
- The Miller capacitor and the nulling resistor set the trade between the reset margin and the amplify crossover. Each MHz of amplify crossover at ss_hot costs 7 to 8 degrees of reset margin at every corner. We chose 23.5 x 23.5 um and 19 um.

## Figures on the schematic

`signoff sim signoff/readout.toml loop --schematic` on the committed netlist. Margins are in degrees, crossovers in MHz, gains in dB at the four output levels 0.3, 0.425, 0.675 and 0.8 V.

| Corner | pm amplify | pm reset | ugf amplify (0.3 V) | ugf reset | Gain at 0.425 / 0.675 V | Gain at 0.3 / 0.8 V |
|---|---|---|---|---|---|---|
| tt | 85.4 to 86.0 | 64.9 | 7.05 | 37.6 | 73.1 / 74.2 | 71.6 / 74.1 |
| ss_hot | 85.2 to 85.6 | 64.3 | 5.63 | 27.3 | 70.4 / 71.3 | 68.0 / 70.6 |
| ff_cold | 85.5 to 86.3 | 62.3 | 9.09 | 53.2 | 75.9 / 77.1 | 74.7 / 77.2 |

The output levels land within 2 mV of their set values at every corner through the 10 Mohm DC path (`tests/loop.test`). At ff, 85 C and 1.08 V, outside sign-off, `tests/loop.test` (ota-gain-ff-hot) gives 70.3 and 70.7 dB at the slope points, 68.0 and 69.6 dB at the ends, 61.9 degrees in the reset phase and 6.44 MHz of amplify crossover.

## Figures after extraction

`signoff run signoff/readout.toml` on the layout that `layout/readout.py` draws (74.55 x 191.25 um), with R and C extraction. drc, lvs and pex pass.

| Corner | pm amplify | pm reset | ugf amplify (0.3 V) | ugf reset | Gain at 0.425 / 0.675 V | Gain at 0.3 / 0.8 V |
|---|---|---|---|---|---|---|
| tt | 84.7 to 85.1 | 63.2 | 6.90 | 36.5 | 73.0 / 74.2 | 71.4 / 74.1 |
| ss_hot | 84.5 to 84.7 | 63.0 | 5.50 | 26.5 | 70.3 / 71.2 | 67.6 / 70.5 |
| ff_cold | 85.0 to 85.4 | 60.5 | 8.88 | 51.5 | 75.8 / 77.0 | 74.6 / 77.1 |

The wiring takes 1.3 to 1.8 degrees of reset margin. The extracted wiring capacitance is 29 fF on v1, 38 fF on each fold node, 28 fF on d1 and 19 fF on mid. The layout keeps the first-stage nodes on short trunks at the near end of the trunk bank, with a bias or input track between any two of them, and puts the zero resistor beside the v1 trunk. Coupling between the first-stage nodes cost more than their capacitance to ground: 6.6 fF between v1 and d1 had cost 1.2 degrees at ff_cold before the tracks were separated.

## Headroom

`tests/headroom.test` prints the least VDS - VDSAT of each device group, at 0.3 V and 0.8 V out. Values in mV, the lower of the two output levels.

| Group | ss_hot | ff_cold | ss, -40 C, 1.08 V | ff, 85 C, 1.08 V |
|---|---|---|---|---|
| pair | 387 | 495 | 554 | 305 |
| tail | 146 | 436 | 153 | 224 |
| sink | 100 | 68 | 68 | 95 |
| casc_n | 72 | 142 | 184 | 3 |
| mirror | 65 | 83 | 56 | 68 |
| casc_p | 110 | 160 | 222 | 48 |
| stage2 | 51 | 124 | 128 | 50 |
| load2 | 141 | 425 | 185 | 142 |
| bias | 101 | 112 | 105 | 24 |

Every group keeps 50 mV at ss_hot, ff_cold and ss at -40 C. At ff, 85 C, 1.08 V the NMOS cascodes keep only 3 mV at 0.8 V out (27 mV at 0.3 V), the PMOS cascodes 48 mV and the reference diode MNB1 24 mV. The test stands as a listed miss in `tests/misses`. MNB1 is diode-connected, so it cannot leave saturation, but we hold the bias group to the same rule.

The NMOS stack is the hard one. At 85 C, PSP puts the VDSAT of a weakly inverted NMOS near 0.14 V, so the sink and cascode together need about 0.39 V with their margins, while v1 sits near 0.41 V at ff. Raising v1 further needs a narrower stage 2, and that takes MN5 under 50 mV at ss_hot with the output at 0.3 V. The two figures add to a sum that depends on the NMOS threshold only. vcn comes from a strongly inverted diode, which does not follow the weakly inverted cascodes with temperature. The fold node therefore rises, relative to what the sinks need, from -40 C to 85 C, and no single size of MNBC centres it at both ends. A replica-biased cascode gate would track better. The gain at ff, 85 C still meets 70 dB at the slope points.

The VDSAT of the NMOS cascode bias diode at ss_hot is 0.283 V against 0.326 V from 2/(gm/ID), -13 % (`tests/headroom.test`, vdsat-gm-id).

## Noise

`tests/noise.test` runs ngspice .noise on the OTA in the amplify configuration at tt. The input-referred density is 616 nV/sqrt(Hz) at 1 kHz and 34.1 nV/sqrt(Hz) at 1 MHz. The channel thermal part at 1 MHz is 23.7 nV/sqrt(Hz), against 23.7 nV/sqrt(Hz) from 8kT(2/3)/gm1 x (1 + gm_sink/gm1 + gm_mirror/gm1) with the kit's thermal factor (FNTO = 1.85 for the PMOS). With the long-channel factor the hand value is 20.7 nV/sqrt(Hz). The rest of the 1 MHz figure is flicker noise and induced gate noise, so the 1/f corner lies above 1 MHz. The sinks run at gm_sink/gm1 = 3.2, because their headroom pushed them into weak inversion, and gm1 is 255 uS. The noise bench of the channel will judge the output noise after CDS.

## First cut and folded stage

The first cut was a plain two-stage amplifier with an NMOS mirror load (figures of the extracted layout, signoff run of 2026-12-23, 51.84 x 94.00 um). The folded stage figures are from the extracted layout as above.

| Figure | First cut | Folded stage |
|---|---|---|
| DC gain at ss_hot | 52.3 dB at 0.3 V, 53.4 dB at 0.8 V | 70.3 dB at 0.425 V, 67.6 dB at 0.3 V |
| Reset margin tt / ss_hot / ff_cold | 68.0 / 64.8 / 68.5 deg | 63.2 / 63.0 / 60.5 deg |
| Amplify crossover tt / ss_hot / ff_cold | 9.9 / 7.5 / 13.5 MHz | 6.90 / 5.50 / 8.88 MHz |
| Reset crossover ss_hot | 30.9 MHz | 26.5 MHz |
| Supply current | 209 uA at tt | 257 uA at ff_cold |
| Area | 4873 um2 | 14258 um2 |

## Targets not met

| Target | Best figure | What it trades |
|---|---|---|
| Amplify crossover at least 8 MHz at ss_hot | 5.50 MHz extracted | The reset margin and the current. More gm1 costs 2.4 times its current in the pair and the sinks, and a smaller Miller capacitor costs 7 to 8 degrees of reset margin for each MHz. The settle bench of the channel will show whether 5.5 MHz meets the 200 ns row; the reason of that row in `signoff/pending` names the risk. |
| Reset margin at least 65 degrees at ss_hot | 63.0 degrees extracted | DC gain. The NMOS cascodes at L = 1 um gave 1.8 degrees more and 0.4 dB less, which took the gain at ss_hot under 70 dB after extraction. |
| 50 mV of headroom at ff, 85 C, 1.08 V | see Headroom | see Headroom |
| 1/f corner at most 100 kHz (stretch) | above 1 MHz | Gate area of the pair and the sinks' weak inversion |

Two other compensations were tried and dropped. Feeding the Miller capacitor to the fold node (indirect compensation) gave 79 to 84 degrees of reset margin with a 30 x 30 um capacitor, at 4.9 MHz of amplify crossover at ss_hot. With 24 x 24 um its loop gain rose above unity again near 140 MHz at ff_cold, and a resistor in series made that worse. It would also change the plan's compensation, which needs a review first.
