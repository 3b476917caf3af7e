# Sizing of readout_ota

## Folded-cascode OTA

The OTA is a two-stage Miller amplifier whose first stage is a folded cascode. The PMOS pair (MP1 on the inverting input, MP2 on vref) runs from a PMOS tail (MPT) and folds its drains into two NMOS sinks (MNS1, MNS2). NMOS cascodes (MNC1, MNC2) carry the difference up to a PMOS low-voltage cascode mirror (MPM1, MPM2 with their cascodes MPC1, MPC2), whose output side is the first-stage output v1. The second stage is an NMOS common source (MN5) with a PMOS current-source load (MP6). The Miller capacitor runs from the output through a rppd nulling resistor to v1.

One bias block takes the 10 uA at `ibias` into the NMOS diode MNB1, whose gate drives the sinks. MNB2 and MNB3 mirror it into the PMOS diode MPB1 (pbias, for the tail and the stage-2 load) and into the PMOS diode MPBC (vcp, the PMOS cascode gate). MPB2 feeds the NMOS diode MNBC, which makes vcn for the NMOS cascodes. The bias comes up from a supply ramp on its own, because every branch hangs from the external current (`tests/startup.test`).

Sizes live in `design/readout_ota.sizes.json`. Each unit is a separate instance, so a role with four units is four lines in the netlist.

| Role | Devices | Unit, W/L in um | Fingers | Units a device | Current at tt, out 0.3 V |
|---|---|---|---|---|---|
| pair | MP1, MP2 | 10/1 | 2 | 4 | 19 uA a side |
| pair_dummy | MPD, at each end | 5/1 | 1 | 1 | |
| tail | MPT | 25/0.5 | 5 | 5 | 38 uA |
| sink | MNS1, MNS2 | 28/2 | 4 | 4 | 39 uA each |
| casc_n | MNC1, MNC2 | 10/1 | 2 | 4 | 20 uA each |
| mirror | MPM1, MPM2 | 3/0.5 | 2 | 2 | 20 uA each |
| casc_p | MPC1, MPC2 | 10/0.5 | 2 | 4 | 20 uA each |
| stage2 | MN5 | 4.6/1 | 2 | 4 | 145 uA |
| load2 | MP6 | 25/0.5 | 5 | 18 | 145 uA |
| bias_n | MNB1, MNB2, MNB3 | 28/2 | 4 | 1 | 10 to 13 uA |
| bias_p | MPB1, MPB2 | 45/0.5 | 5 | 1 | 12 uA |
| bias_cn | MNBC | 2.8/2 | 1 | 1 | 12 uA |
| bias_cp | MPBC | 1.7/1 | 1 | 1 | 12 uA |
| Miller capacitor | XCM | cap_cmim 25 x 25 | | | 0.94 pF |
| Nulling resistor | XRZ | rppd 1 x 19 | | | about 5 kohm |

Currents come from the operating point of the committed netlist (`tests/ota.test` and the headroom deck). The OTA draws 271 uA at tt and 290 uA at ff_cold with the output at 0.3 V, the bias branches and the 10 uA into `ibias` included (`tests/ota.test`, supply-ff-cold).

### How the sizes were chosen

We started from the plan's sizes and moved them with the loop bench and an operating-point sweep at five cases (tt, ss_hot, ff_cold, ss at -40 C and ff at 85 C with 1.08 V). These runs were made on variants of the sizes file outside the repository. The figures below that name a test or `signoff sim` come from the committed files.

- The pair stays at 10/1 um, four units a side, in weak inversion (gm/ID near 15 at tt). Its tail keeps 140 mV of headroom at ss_hot.
- The sink and cascode stack hangs from the stage-2 gate, so v1 sets its room. Stage 2 was narrowed from 32 um to 18.4 um of gate to raise v1. Its lower edge is MN5 itself at ss_hot with the output at 0.3 V, which must keep 50 mV over its VDSAT. At 4.6 um a unit MN5 keeps 52 mV there.
- Longer sinks (L = 2 um, with the reference MNB1 alike) raised the DC gain at ss_hot by about 1.3 dB against L = 1 um.
- A narrower mirror (3/0.5 um against 10/0.5 um) moves the mirror pole up and gave about 2 degrees of reset margin. It also raises the mirror's VSG, and that gives the PMOS cascode stack about 40 mV more room at ff, 85 C. A longer mirror gave still more room but cost 10 to 15 degrees of reset margin.
- Stage 2 carries 145 uA at tt so that the second pole keeps up with the reset-phase crossover. With 12 load units instead of 18 (about 110 uA) the reset margin was 4 to 6 degrees lower.
- The Miller capacitor and the nulling resistor set the trade between the reset margin and the amplify crossover. With 24 x 24 um and 17 um of resistor the amplify crossover was 6.25 MHz at ss_hot, but the reset margin fell to 58.8 degrees at ff_cold, too close to the 55 degree row once extraction takes its 2 to 3 degrees. We chose 25 x 25 um and 19 um.

## Figures on the schematic

`signoff sim signoff/readout.toml loop --schematic` on the committed netlist. Margins are in degrees, crossovers in MHz, gains in dB at the four output levels 0.3, 0.425, 0.675 and 0.8 V.

| Corner | pm amplify | pm reset | ugf amplify (0.3 V) | ugf reset | Gain at 0.425 / 0.675 V | Gain at 0.3 / 0.8 V |
|---|---|---|---|---|---|---|
| tt | 89.4 to 89.9 | 66.8 | 7.74 | 38.9 | 73.4 / 74.3 | 72.0 / 74.0 |
| ss_hot | 89.3 to 89.7 | 65.8 | 5.83 | 26.2 | 70.3 / 71.0 | 68.2 / 70.1 |
| ff_cold | 89.6 to 90.3 | 61.6 | 10.66 | 61.9 | 76.7 / 77.7 | 75.6 / 77.7 |

The output levels land within 2 mV of their set values at every corner through the 10 Mohm DC path (`tests/loop.test`). At ff, 85 C and 1.08 V, outside sign-off, `tests/loop.test` (loop-ff-hot) holds the gain at the slope points at 70 dB or more.

## Headroom

`tests/headroom.test` prints the least VDS - VDSAT of each device group, at 0.3 V and 0.8 V out. Values in mV, the lower of the two output levels.

| Group | ss_hot | ff_cold | ss, -40 C, 1.08 V | ff, 85 C, 1.08 V |
|---|---|---|---|---|
| pair | 429 | 503 | 585 | 334 |
| tail | 140 | 418 | 145 | 215 |
| sink | 60 | 65 | 41 | 69 |
| casc_n | 128 | 159 | 232 | 33 |
| mirror | 61 | 100 | 59 | 70 |
| casc_p | 128 | 136 | 231 | 41 |
| stage2 | 52 | 115 | 128 | 48 |
| load2 | 140 | 421 | 184 | 139 |
| bias | 100 | 147 | 223 | 24 |

Every group keeps 50 mV at the signed-off corners. Four figures miss it outside them. At ff, 85 C, 1.08 V the NMOS cascodes keep 33 mV at 0.8 V out, the PMOS cascodes 41 mV, stage 2 48 mV at 0.3 V out, and the sink reference diode MNB1 24 mV. At ss, -40 C the sinks keep 41 mV. The test stands as a listed miss in `tests/misses`.

The NMOS stack is the hard one. At ff, 85 C, PSP puts the VDSAT of a weakly inverted NMOS near 0.14 V, so the sink and cascode together need about 0.39 V with their margins, while v1 sits near 0.41 V. Raising v1 further needs a narrower stage 2, and that takes MN5 under 50 mV at ss_hot with the output at 0.3 V. The two figures add to a sum that depends on the NMOS threshold only. vcn comes from a strongly inverted diode, which does not follow the weakly inverted cascodes with temperature. The fold node therefore rises, relative to what the sinks need, from -40 C to 85 C, and no single size of MNBC centres it at both ends. A replica-biased cascode gate would track better. It is left for `habsize size`.

The VDSAT of the NMOS cascode bias diode at ss_hot is 0.263 V against 0.299 V from 2/(gm/ID), -12 % (`tests/headroom.test`, vdsat-gm-id).

## Noise

`tests/noise.test` runs ngspice .noise on the OTA in the amplify configuration at tt. The input-referred density is 502 nV/sqrt(Hz) at 1 kHz and 29.4 nV/sqrt(Hz) at 1 MHz. The channel thermal part at 1 MHz is 21.1 nV/sqrt(Hz), against 21.15 nV/sqrt(Hz) from 8kT(2/3)/gm1 x (1 + gm_sink/gm1 + gm_mirror/gm1) with the kit's thermal factor (FNTO = 1.85 for the PMOS). With the long-channel factor the hand value is 18.4 nV/sqrt(Hz). The rest of the 1 MHz figure is flicker noise and induced gate noise, so the 1/f corner lies near 1 MHz. The sinks run at gm_sink/gm1 = 2.75, because their headroom pushed them into weak inversion. The noise bench of the channel will judge the output noise after CDS.

## First cut and folded stage

The first cut was a plain two-stage amplifier with an NMOS mirror load (figures of the extracted layout, signoff run of 2026-12-23). The folded stage figures are on the schematic as above.

| Figure | First cut, extracted | Folded stage, schematic |
|---|---|---|
| DC gain at ss_hot | 52.3 dB at 0.3 V, 53.4 dB at 0.8 V | 70.3 dB at 0.425 V, 68.2 dB at 0.3 V |
| Reset margin tt / ss_hot / ff_cold | 68.0 / 64.8 / 68.5 deg | 66.8 / 65.8 / 61.6 deg |
| Amplify crossover tt / ss_hot / ff_cold | 9.9 / 7.5 / 13.5 MHz | 7.74 / 5.83 / 10.66 MHz |
| Reset crossover ss_hot | 30.9 MHz | 26.2 MHz |
| Supply current | 209 uA at tt | 271 uA at tt, 290 uA at ff_cold |

## Targets not met

| Target | Best figure | What it trades |
|---|---|---|
| Amplify crossover at least 8 MHz at ss_hot | 5.83 MHz | The reset margin and the current. A Miller capacitor of 24 x 24 um gives 6.25 MHz with 58.8 degrees at ff_cold. More gm1 costs 2.4 times its current in the pair and sinks. The settle bench of the channel will show whether 5.83 MHz meets the 200 ns row. |
| Each sink at least 1.2 times the tail | 1.12 at ss_hot, 1.01 at tt, 0.89 at ff_cold | DC gain. Five sink units with a narrower tail (22.5 um) met 1.21 at every corner, but the higher cascode current took the gain at ss_hot to 67.1 dB, under the 70 dB target. The ratio moves with the corner because the tail is mirrored through MNB2, whose drain sits at pbias, and the sinks straight from MNB1. The reset transient of the settle bench will show whether the starved branch matters. |
| 50 mV of headroom at ff, 85 C and at ss, -40 C | see Headroom | see Headroom |
| 1/f corner at most 100 kHz (stretch) | near 1 MHz | Gate area of the pair and the sinks' weak inversion |

Two other compensations were tried and dropped. Feeding the Miller capacitor to the fold node (indirect compensation) gave 79 to 84 degrees of reset margin with a 30 x 30 um capacitor, at 4.9 MHz of amplify crossover at ss_hot. With 24 x 24 um its loop gain rose above unity again near 140 MHz at ff_cold. A resistor in series did not help. It would also change the plan's compensation, which needs a review first.
