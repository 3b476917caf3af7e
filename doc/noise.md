# Output noise after CDS

The binding row is 700 uV rms at each output after CDS (`output_noise`,
figure `noise.out_uv`); the stretch row asks for an input-referred 1/f
corner of the OTA of at most 100 kHz (`flicker_corner`, figure
`noise.corner_khz`). The noise figures take vref, vdc and ibias as
noiseless. vref's noise adds to the OTA's input noise, and vdc's is held
on X when the clamp opens, so both must be quiet sources. Two habsize
commands serve the rows:

- `bin/habsize bench noise -cell readout`, the command bench that sign-off
  runs at tt, ss_hot and ff_cold;
- `bin/habsize budget readout -method inject`, the injection budget of the
  memo (A Low Noise Output Stage for a CCD Transversal Filter, Section IV
  and Appendix A), which says where the noise comes from and is held
  against ngspice .noise of the same case.

Both look at the static phase: reset and clamp open, sample closed, the
2 pF source on each input and the nominal 2.5 fF load on each output. The
DC paths of that phase are 1 GH inductors from each OTA output to its input
and from each output to vdc, which set the operating point and add no
noise. The CDS interval dt is 300 ns, from the clamp's release to the
sample's release.

The figures below are of the schematic unless a paragraph names the
extraction. Sign-off judges the row on the extracted readout, and its
figures are in `doc/readout.md` (Figures after extraction).

## Noise bench

The bench runs .noise from 100 Hz to 100 GHz at 20 points a decade, so the
sample switch's own noise with Ch is inside it, and weights the output
spectrum with the CDS transfer 4 sin^2(pi f dt), integrated exactly on each
piece of the table with the spectrum taken as a power law between points.
It adds the clamp's kT/C once, from the capacitance at X and the hold node
(one node through the closed sample switch), which it reads with an AC
current at 10 kHz. It does not add the sample switch's kT/C, which .noise
already holds (review R8). The 1/f corner is the frequency where the summed
1/f spectrum at the output crosses the summed thermal spectrum; the OTA's
devices carry almost all of both, so it stands for the OTA's
input-referred corner.

The 100 GHz stop holds on the schematic and on the capacitance-only
extraction that sign-off judges, where Ch ends the spectrum at the output
(565.4 uV stopped at 1 GHz, 571.9 uV at 100 GHz, at tt on the drawn
readout). On an extraction with R it does not: about 22 ohm of wiring in
series with Ch, the lead from the out pin and Ch's return to the vss pin,
puts a flat thermal floor on the ideal output pin above 1 GHz, and the
figure then follows the stop (567.1 uV at 1 GHz, 640.9 uV at 100 GHz and
943.2 uV at 1 THz). A next stage with its own bandwidth and local ground
would see little of it (`doc/extraction.md`).

Single runs of `bin/habsize bench noise -cell readout` on the schematic on
2026-12-24, with the corner headers that `habsize budget` writes (the same
models, temperature and supply as sign-off's); both channels print the
same figures:

| corner | out_uv | of which .noise after CDS | clamp kT/C | C at X and hold | corner_khz | .noise before CDS |
|---|---|---|---|---|---|---|
| tt | 574.7 uV | 572.3 uV | 52.5 uV | 1.5037 pF | 595.7 kHz | 462.3 uV |
| ss_hot | 588.7 uV | 586.2 uV | 54.7 uV | 1.6525 pF | 612.1 kHz | 478.6 uV |
| ff_cold | 547.1 uV | 544.9 uV | 48.7 uV | 1.3550 pF | 577.0 kHz | 450.7 uV |

The worst is 588.7 uV at ss_hot, 16 % under the 700 uV row in rms. The 1/f
corner misses the 100 kHz stretch row by about six times at every corner.
Sign-off's own run of the bench in the clean-clone CI run of commit 94f9555
on 2026-12-24 judged `output_noise/schematic` at 588.71 uV at ss_hot, its
three values from 547.11 to 588.71 uV, and printed the stretch row
flicker_corner as missed, 577 to 612.1 kHz.

### Hand calculation

`tests/noise.test` (test out-hand; the figures below are of its run on
2026-12-24) holds out_uv at tt against a hand value
built from the OTA's operating point at tt (gm1, gm_sink, gm_mirror and the
pair's gate capacitance from an .op of readout_ota in the amplify
configuration) and the spec's capacitors:

- input-referred white noise of the OTA,
  S = 8kT (2/3) / gm1 (F_p + F_n gm_sink/gm1 + F_p gm_mirror/gm1), with the
  kit's thermal-noise factors FNTO (1.85 for the PMOS): 24.16 nV/sqrt(Hz),
  with gm_sink/gm1 = 3.22 and gm_mirror/gm1 = 0.81;
- noise gain NG = 1 + (Csrc + Cpair) / Cf = 5.494, with Cpair = 0.247 pF;
- closed-loop bandwidth gm1 / (2 pi Cm NG) = 8.68 MHz with the drawn
  Cm = 0.830 pF, a one-pole noise bandwidth of pi/2 times that, so
  S NG gm1 / (4 Cm) at the OTA output;
- Cc / (Cc + Ch) = 2/3 of its voltage at the hold node, and twice the power after
  CDS, as the loop's time constant (18 ns) is far below dt: 462.1 uV;
- the sample switch's kT/C at the hold node, kT Cc / ((Cc + Ch) Ch),
  doubled by CDS: 105.1 uV; the clamp's kT / (Cc + Ch), once: 52.6 uV.

The hand value is 476.8 uV against the bench's 574.7 uV, 1.45 in power. The
hand value leaves out the OTA's 1/f noise, PSP's induced gate noise (0.29
of the channel noise at the output, see Against .noise below), the
cascodes, stage 2 and its load, the tail, the bias and the gate currents,
so the bench must lie above it; the test holds the ratio in power between 1
and 2, which a factor of 2 in the bench's power either way leaves.

## Injection budget

For each device, the budget places a 1 pA AC current between drain and
source and reads the transimpedance to the channel's output from 100 Hz to
1 GHz at 10 points a decade. Devices whose drains and sources sit on the
same two nets share one injection: 217 devices of the readout sit on 99
pairs of nets. The AC runs share one deck, which ends with .noise of the
same case for the comparison.

Each device's noise comes from the kit's model at its own operating point:
the deck prints every net's voltage, and a one-device .noise with the
terminals held at those voltages (one run for each distinct bias point,
32 in all) gives the drain current noise split by PSP's named sources.
The thermal part is the channel noise (idid, ididedge), the induced gate
noise (igig, which the kit's PSP puts almost wholly into the drain current)
and the parasitic resistances; the 1/f part is the drain total less every
named source; the shot noise of the gate current (igs, igd) is injected
from gate to source. Resistors take their own .noise; the MIM capacitors
make none.

Each term's output spectrum is summed in quadrature at each frequency, and
the CDS transfer is applied two ways, both printed:

- the exact weighting 4 sin^2(pi f dt) on the spectrum;
- the memo's band-limited form v^2 = 2 |vn|^2 / (4 RC) (1 - exp(-dt/RC)),
  each device's thermal term taken as one pole with the same
  low-frequency density and the same total power, and the 1/f part split
  into five band-limited white sources as in the memo's Section IV.D:
  a line f^-alpha fitted from 1 kHz to 10 kHz, a break where the 1/f
  spectrum falls to half of the line, poles at the break over 4^k, and coefficients
  0.82 sqrt(2) sqrt(4^(k alpha) - sum) (2.13, 3.05, 5.80, 10.64 and 19.58
  for alpha = 0.88, the memo's 19.6 in its last place).

### Figures at three corners

`make budget` on 2026-12-24 with the fit from 1 kHz (build/budget/CORNER/budget.txt,
not kept), channel 1, power by group after CDS with the exact weighting:

| group | devices | tt thermal / 1/f, uV | tt power | ss_hot thermal / 1/f, uV | ss_hot power | ff_cold thermal / 1/f, uV | ff_cold power |
|---|---|---|---|---|---|---|---|
| pair | 8 | 256.4 / 49.6 | 20.9 % | 260.1 / 54.0 | 20.6 % | 246.1 / 43.9 | 21.2 % |
| tail | 5 | 32.5 / 3.1 | 0.3 % | 30.6 / 3.3 | 0.3 % | 34.2 / 3.0 | 0.4 % |
| sinks | 8 | 338.7 / 28.5 | 35.4 % | 338.0 / 29.9 | 33.6 % | 331.7 / 26.5 | 37.5 % |
| NMOS cascodes | 8 | 74.6 / 3.4 | 1.7 % | 69.4 / 3.8 | 1.4 % | 78.5 / 3.1 | 2.1 % |
| mirror | 4 | 255.6 / 171.5 | 29.1 % | 264.9 / 194.5 | 31.5 % | 238.3 / 144.2 | 26.3 % |
| PMOS cascodes | 8 | 48.2 / 3.5 | 0.7 % | 42.6 / 3.7 | 0.5 % | 53.2 / 3.4 | 1.0 % |
| stage 2 | 5 | 116.1 / 7.1 | 4.2 % | 116.1 / 7.7 | 3.9 % | 111.5 / 6.3 | 4.2 % |
| load | 32 | 123.8 / 5.1 | 4.7 % | 124.9 / 5.8 | 4.6 % | 118.9 / 4.5 | 4.8 % |
| bias | 23 | 65.4 / 8.8 | 1.3 % | 73.2 / 10.4 | 1.6 % | 57.4 / 7.4 | 1.1 % |
| switches | 17 | 55.6 / 0.0 | 1.0 % | 69.1 / 0.0 | 1.4 % | 44.6 / 0.0 | 0.7 % |
| other channel | 97 | 42.4 / 4.6 | 0.6 % | 40.0 / 5.1 | 0.5 % | 45.0 / 4.0 | 0.7 % |

The pair, tail, sinks and the rest are the channel's OTA; "stage 2" holds
MN5 and the zero resistor, "load" the 32 units of MP6, "switches" the
reset, clamp and sample switches, the reset dummy and their phase
inverters, and "other channel" every device of channel 2, whose noise
reaches out1 through the shared bias lines. The OTA's two dummy units
(MPDa and MPDb, every terminal on vdd) make no noise.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| thermal after CDS | 541.3 uV | 548.4 uV | 521.2 uV |
| 1/f after CDS | 181.4 uV | 204.7 uV | 153.5 uV |
| gate currents after CDS | 2.5 uV | 1.2 uV | 5.3 uV |
| total, exact weighting | 571.0 uV | 585.4 uV | 543.5 uV |
| total, memo's band-limited form | 570.7 uV | 585.0 uV | 543.6 uV |
| of which 1/f by the memo's split | 181.7 uV (f^-1.00, break 7.84 MHz) | 204.6 uV (f^-1.00, break 6.24 MHz) | 155.2 uV (f^-0.99, break 9.65 MHz) |
| clamp kT/C | 52.5 uV | 54.7 uV | 48.7 uV |
| with the clamp | 573.4 uV | 588.0 uV | 545.7 uV |
| 1/f corner | 592.7 kHz | 609.5 kHz | 573.6 kHz |
| .noise of the same case, after CDS | 565.9 uV | 581.2 uV | 537.7 uV |
| worst ratio to .noise in power | 1.137 at 501 MHz | 1.115 at 398 MHz | 1.158 at 631 MHz |

What the split says: the thermal noise carries 90 % of the power at tt and
the 1/f noise 10 %. The sinks carry the most, because their gm is 3.2
times gm1; the mirror comes next, with most of the 1/f (171.5 of the 181.4
uV at tt), as its 3.04/0.5 um units are the smallest gates in the signal
path; the pair is a fifth. The OTA's second stage and its load add about
9 %; the switches, the bias and the other channel about 3 % together.

### Against .noise

At each decade that the report prints from 100 Hz to 10 MHz, the budget's
spectrum at out1 and .noise's agree within 0.6 % in power at all three
corners. Above that the budget reads
higher: 2.5 % at 100 MHz and 11 % at 1 GHz at tt, with the worst point
between 400 and 650 MHz. In total after CDS the budget is 0.9 % higher in
rms at tt (571.0 against 565.9 uV).

The excess is PSP's induced gate noise (igig). A run of the budget at tt
on 2026-12-24 from a copy of the tree in /tmp, with the thermal part cut
to the channel noise alone (idid and ididedge; igig then falls into the
rest), read the channel noise at 1.000 of .noise's at every printed decade
from 100 Hz to 1 GHz, and the rest at 1.006 at 1 MHz, 1.113 at 100 MHz and
1.79 at 1 GHz. In .noise of the same case the output's share from igig is
0.29 of the channel noise's at 1 MHz and 10 MHz, 0.36 at 251 MHz and 0.17
at 1 GHz (an .noise run that summed each kind of source over the 215 MOS
devices); gate resistance adds under 1e-4 of it, and the kit's PSP cards
give the other parasitic resistances no noise. The budget takes igig as
part of the drain current, as the one-device run with held terminals
shows it, and so gives it the drain's transfer; in the circuit it enters
at the gate, whose transfer differs above about 100 MHz.

`tests/budget.test` holds this at tt in CI: the worst ratio in power at the
71 points at most 1.5, which a factor of 2 at any decade fails; the totals
after CDS within 10 % in power; the band-limited form within 10 % of the
exact one; the budget's out_uv with the clamp within 5 % in power of the
bench's (573.4 against 574.7 uV, the bench running to 100 GHz), and its
1/f corner within 10 % of the bench's (592.7 against 595.7 kHz).

### The memo's band-limited form

At all three corners the memo's form lands within 0.1 % of the exact
weighting in rms (570.7 against 571.0 uV at tt). The 1/f line is fitted
over the decade from 1 kHz to 10 kHz. The first runs of `make budget` on
2026-12-24 fitted it from 100 Hz, and at ff_cold that read f^-0.87, put
the break at 522 kHz and gave 76.8 uV of 1/f by the split against 153.5
uV by the exact weighting (526.6 against 543.5 uV in all): below about
300 Hz the output's 1/f spectrum at ff_cold flattens (its slope in .noise
is 0.44 from 100 to 316 Hz and 0.87 from 316 Hz to 1 kHz, against 1.00
from 1 kHz to 1 MHz), which tilts a fit that starts at 100 Hz. Why it
flattens there was not traced; the CDS weighting passes 3.5e-8 of the power
at 100 Hz, so it does not touch the figure. `tests/budget.test` holds the
fit on made spectra: f^-1 and f^-0.88 with one pole at the break, and
f^-1 with a flattening below 300 Hz, each read within 0.001 in the exponent
and 2 % at the break, and the split's power within 30 % of the exact
weighting (within 7 % on that spectrum).

The memo's own sums stand as regression tests in `tests/budget.test`:
31, 36 and 22 uV give 52 uV, with the 49 uV of the other sources 71 uV,
and 0.4 V over 71 uV is 75 dB, each within 0.5 uV or 0.1 dB. The Section
IV.E terms recomputed with the split above are printed beside the memo's
(28.6, 36.0 and 21.3 uV against 31, 36 and 22 uV) and not asserted
(review R11).

## Levers

`tests/noise_levers.tcl` (`make noise-levers`) runs the noise bench at tt
on edited copies of the schematic, one lever at a time. Its run on
2026-12-24 gave:

| lever | out_uv | change | corner_khz | of which .noise after CDS |
|---|---|---|---|---|
| as designed | 574.7 uV | | 595.7 kHz | 572.3 uV |
| mirror units at 2 W and 2 L (6.08/1 um) | 549.1 uV | -4.5 % | 199.3 kHz | 546.6 uV |
| sinks and the NMOS bias mirror at W/2 | 556.6 uV | -3.2 % | 631.3 kHz | 554.1 uV |
| a 50 MHz pole in the sample path (ideal 9.55 kohm in series with the sample switch, a study only) | 487.1 uV | -15.2 % | 590.7 kHz | 484.3 uV |
| Miller capacitor at 1.5 times | 515.9 uV | -10.2 % | 595.6 kHz | 513.3 uV |
| pair at 2 W (eight units a side, same tail current) | 551.2 uV | -4.1 % | 554.3 kHz | 548.7 uV |
| Miller capacitor at 1.5 times and pair at 2 W | 497.3 uV | -13.5 % | 554.2 kHz | 494.5 uV |

Both channels read the same. What the runs showed beside the figures:

- The mirror at twice the width and length keeps its W/L, so its currents
  stay; a separate .op showed its drain 12 mV higher, with about 80 mV of
  VDS over VDSAT left. It cuts the 1/f corner by two thirds but the total
  by only 4.5 %, as the thermal part dominates.
- The sinks at half width alone halve their current (they mirror the bias
  diode) and starve the folded branches, which read falsely low; the row
  above halves the NMOS bias mirror (MNB1, MNB2, MNB3) with them, which
  keeps the ratios. An .op showed the currents about 3 % lower, because the
  diode's VDS rises with its VGS, the sink's gm 20 % lower and its VDS over
  VDSAT 63 mV at the least. The gain is small (-3.2 %) as the smaller
  sinks bring more 1/f.
- The sample-path pole filters the half of the power that lies above
  10 MHz; a design would make it from the sample switch's own resistance
  or a drawn resistor, and would have to keep the settling of the hold
  node within the sample window.

The two width and length levers move the 1/f corner; the filtering levers
narrow the band. None of the levers' phase margins, settling or headroom
was checked in these runs, so none is a design yet. The plan's route
(architecture, trade of gm1 against the Miller capacitor) is more gm1 with
a proportionally larger Miller capacitor, kept stable in the reset phase by
a reset-only part of the Miller capacitor; the last two rows are its noise
side at fixed tail current.

## Not done here

- The transient CDS bench with trnoise sources (issue 17), against which
  the budget's sqrt(2) white factor and 1/f suppression are to be held;
  the row `habsize:budget:trnoise_match` stays in `signoff/pending`.
- The budget and the levers on the extracted readout: they were run on
  the schematic only.
- CI runs the budget at tt only; ss_hot and ff_cold come from `make
  budget`, outside CI.
