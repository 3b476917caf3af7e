# Sizing of readout_ota

## First cut

The OTA is a two-stage Miller amplifier. A PMOS pair (MP1 on the inverting input, MP2 on vref) works into an NMOS mirror (MN3, MN4), and an NMOS common source (MN5) with a PMOS current-source load (MP6) drives the output. The Miller capacitor sits between the output and a resistor (rppd) to the first-stage output, which moves the right-half-plane zero into the left half plane. One bias branch takes the 10 uA at ibias into an NMOS diode, mirrors it into a PMOS diode, and the PMOS gate line feeds the tail and the stage-2 load.

The first sizes were read off the gm/ID sweep `design/sweeps/gmid.sp` (both devices, L of 0.13, 0.5, 1 and 2 um, tt, VDS 0.6 V) and then adjusted with the loop bench. Large devices are split into equal units that the layout places side by side, so no instance carries m=.

| Device | Sizes (each unit) | Units | Current | Choice |
|---|---|---|---|---|
| Input pair MP1, MP2 | 10/0.5 um, 2 fingers | 2 a side | 17 uA a side | gm/ID near 15, W L = 10 um2 a side for the 1/f budget |
| Pair dummies | 5/0.5 um | 1 at each end | 0 | |
| Mirror MN3, MN4 | 4/1 um, 2 fingers | 1 each | 17 uA | |
| Tail | 25/0.5 um, 5 fingers | 3 | 33 uA | |
| Stage 2 MN5 | 4/1 um, 2 fingers | 10 | 120 uA | same L as the mirror, so v1 lands near the mirror's VGS |
| Stage-2 load MP6 | 25/0.5 um, 5 fingers | 12 | 120 uA | 0.4 uA/um keeps VDSAT at 0.147 V at ss_hot |
| Bias MPB, MNB1, MNB2 | 25/0.5 um; 4/1 um | 1 each | 10 uA | |
| Miller capacitor | cap_cmim 21.6 x 21.6 um | | | 0.70 pF |
| Nulling resistor | rppd 1 x 16 um | | | 4.2 kohm at res_typ |

The supply current of the OTA is 184 uA at ss_hot with the output at 0.8 V and 209 uA at tt with the output at 0.3 V, bias branch included (operating point of the same netlist).

## Figures of the first cut

Loop bench `bench/loop.sp` on the schematic netlist, run on its own with ngspice 45 at the model sections, temperatures and supplies of the three corners of the specification (`signoff sim signoff/readout.toml loop --schematic --corner ss_hot` gave the same 67.1 degrees). Margins are in degrees, crossovers in MHz.

| Corner | pm amplify, out 0.3 V | pm amplify, out 0.8 V | pm reset | ugf amplify | ugf reset | DC gain, out 0.3 / 0.8 V |
|---|---|---|---|---|---|---|
| tt | 92.0 | 91.5 | 70.5 | 10.1 | 45.7 | 52.9 / 54.9 dB |
| ss_hot | 91.6 | 91.2 | 67.1 | 7.7 | 32.0 | 52.3 / 53.4 dB |
| ff_cold | 92.6 | 92.1 | 71.0 | 13.8 | 68.3 | 53.0 / 55.5 dB |

The reset phase sets the compensation, as the review expected. There the output drives Cc and, through the reset switch, the 2 pF source, about 3 pF in all. We reached 65 degrees at ss_hot by raising the Miller capacitor from 0.5 pF to 0.7 pF and the nulling resistor to about 4 kohm, with 120 uA in the second stage. A larger resistor helped at ss_hot but cost margin at tt and ff_cold, where the third pole moves in. The amplify crossover fell to 7.7 MHz at ss_hot against the plan's 12.6 MHz at tt, which leaves about 20 ns of closed-loop time constant at ss_hot. The settling bench of the channel will tell whether that is enough.

After layout, `signoff run signoff/readout.toml` simulates the same bench on the netlist that Magic extracts from `build/gds/readout_ota.gds` (243 fF of wiring capacitance, 51.84 x 94.00 um). The run of 2026-12-23 gave:

| Corner | pm amplify, out 0.3 V | pm amplify, out 0.8 V | pm reset | ugf amplify | ugf reset | DC gain, out 0.3 / 0.8 V |
|---|---|---|---|---|---|---|
| tt | 90.9 | 90.5 | 68.0 | 9.9 | 43.8 | 53.0 / 55.0 dB |
| ss_hot | 90.6 | 90.3 | 64.8 | 7.5 | 30.9 | 52.3 / 53.4 dB |
| ff_cold | 91.4 | 91.1 | 68.5 | 13.5 | 64.8 | 53.2 / 55.7 dB |

The wiring costs about 2 degrees of reset margin, so ss_hot ends 0.2 degree under the 65 degree target of the plan and 9.8 degrees over the 55 degree limit.

With the Miller capacitor cut to a quarter (10.8 x 10.8 um), the same bench gives 24 degrees in the reset phase at every corner and 73 to 76 degrees in the amplify phase, so only the reset phase sees that fault.

## Open points

The DC gain of 52 to 55 dB misses both the plan's 66 dB at ss_hot and the 70 dB stretch row. The NMOS devices limit it: their Early voltage at 0.4 V of VDS is only 2.1 V at L = 0.5 um and 3.7 V at L = 2 um, while the PMOS reaches 13 V at L = 2 um. Longer NMOS in the mirror and the second stage gained about 3 dB and cost 10 to 15 degrees of reset margin through the larger gate capacitance. The gain is taken up again with `habsize size`, which may need a different stage-1 load.
