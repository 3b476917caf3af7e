# Parasitics of the extracted readout

The readout is drawn by `layout/readout.py`, and `signoff extract
signoff/readout.toml readout readout_channel` runs Magic on it. It writes
`build/extracted/readout.spice` (capacitance only, as `signoff/readout.toml`
asks for the readout) and `build/extracted/readout_channel.spice` (R and C).
Each is one flat subcircuit with the schematic's ports. A net keeps its
schematic name with the hierarchy joined by `_` (`xch1_x` is node X of
channel 1), and with R extraction it is split into pieces `NET__SUFFIX`
joined by wire resistors. The bare C elements are the wiring capacitance
between nets, a C to vss is capacitance to the substrate, and the MIM
capacitors stay devices (`cap_cmim`, top plate first).

`bin/habsize parasitics -netlist FILE -cell readout|readout_channel` sums
the bare C elements of each channel into the figures below and holds three
of them against a budget. The OTA output is found as the far plate of Cf,
as the cut of the loop bench finds it. The command prints a table and one
verdict line per budget, naming the worse channel, and exits 1 when a
budget is exceeded. A netlist without a channel's X node, without any bare
C element or with a value it can't read is refused.

| Figure | Capacitors summed | Budget |
|---|---|---|
| shunt on x | every wiring C on X except to the channel's own OTA output, which is in parallel with Cc | 5 fF |
| shunt on the output | every wiring C on out1 or out2 | 5 fF |
| across Cf | wiring C between in1 (in2) and the OTA output | 1 fF |
| x to the output | wiring C between X and the output, across the sample switch, which is open while the output is held | none |
| vcn total, pbias total | every wiring C on the shared line | none |

The coupling from X to the output is also part of both shunts. While the
sample switch is closed it joins two nodes at the same voltage, so it does
not load the gain.

## Figures of the layout as drawn

From `bin/habsize parasitics -netlist build/extracted/readout.spice -cell
readout`, run on 2026-12-24 at 19:32 UTC right after `signoff extract
signoff/readout.toml readout readout_channel` on the GDS that
`layout/readout.py` drew at 19:14 UTC that day (working tree over commit
7276f7b, Ch drawn at 17.1 um). Both channels read the same to 0.01 fF, so
only channel 1 is shown. The command exited 1.

| Figure | Wiring fF | Plate edges fF | Routing fF | Budget fF |
|---|---|---|---|---|
| shunt on x | 16.33 | 3.61 | 12.72 | 5 |
| shunt on the output | 15.44 | 3.41 | 12.02 | 5 |
| across Cf | 5.46 | 1.21 | 4.25 | 1 |
| x to the output | 1.14 | 0 | 1.14 | none |
| vcn total | 147.54 | 0 | 147.54 | none |
| pbias total | 508.00 | 0 | 508.00 | none |

All three budgets are exceeded, by 3.3, 3.1 and 5.5 times. The routing part
alone is over each budget as well. On X, 8.79 fF go to vss (3.61 fF of them
the plate edge of Cc), 2.47 fF to vdc, 1.36 fF to the clamp's dummy phase
`xch1_clamp_b`, 1.14 fF to out1, 1.07 fF to `xch1_sample_on` and 0.90 fF to
in1. On out1, 10.93 fF go to vss (3.41 fF of them Ch's own plate edges) and
2.07 fF to `xch1_sample_on`. Of pbias, 49.9 fF couple to each channel's OTA
output, next to 253 fF to vdd.

The channel cell alone (`-cell readout_channel` on
`build/extracted/readout_channel.spice` of the same run, with R) reads
16.10 fF on X, 15.44 fF on the output and 5.49 fF across Cf.

## Plate edges and routing

The model note of `cap_cmim` (`capacitors_mod.lib`) leaves the plates'
parasitic capacitance to the extraction. To find how much of each figure
is the capacitors' own plate edges, one cmim PCell of each size was drawn
alone with KLayout (SG13_dev, as `layout/readout.py` places it) and
extracted with Magic in the kit's setup (`ihp-sg13g2.magicrc`, `extract
all`, `ext2spice cthresh 0`). The study is in `build/study/mim/` and is
not kept. The PCell draws Metal5 0.6 um beyond the MIM layer and its
TopMetal1 plate an inset a inside it, set by its Vmim array (0.28 um at
18.2 um, 0.285 um at 25.77 um, 0.195 um at 18.03 um, 0.36 um at 17.1 um).

Multiplying the TopMetal1 perimeter by the rule's coefficient over Metal5
(65.859 aF/um, `defaultsideoverlap allm6,mimcc/m6 metal6 allm5 metal5` in
`ihp-sg13g2-extract.tech`) gives 4.65 fF for Cf, 3.8 times what Magic
extracts. Magic spreads an edge's fringe over its halo as (2/pi) atan(m d)
at distance d, with m = 0.02 per um times the area coefficient of the pair
(0.854 per um for TopMetal1 over Metal5 at 42.708 aF/um2, 0.113 per um to
the substrate at 5.649 aF/um2). The MIM layer under the first a um of the
fringe is the top plate's own, so the bottom plate takes only the part
between a and a + 0.6 um. For a plate of TopMetal1 perimeter P and Metal5
area A and perimeter Q:

- top to bottom: P x 65.859 aF/um x (2/pi) (atan(0.854 (a + 0.6)) - atan(0.854 a))
- top to substrate: P x 37.383 aF/um x (1 - (2/pi) (atan(0.113 (a + 0.6)) - atan(0.113 a)))
- bottom to substrate: A x 7.136 aF/um2 + Q x 27.527 aF/um

For Cf, P = 4 x 17.64 um = 70.56 um and the fraction is 0.6366 x (0.6445 -
0.2347) = 0.261, which gives 1.212 fF from top to bottom.
`habsize::parasitics::plate_edges` holds this calculation, and
`tests/parasitics.test` (parasitics-plate-magic) compares it with Magic on
an 18.2 um cmim within 5 %.

| Capacitor, side | Top to bottom, hand / Magic, fF | Top to substrate | Bottom to substrate |
|---|---|---|---|
| Cf, 18.2 um | 1.212 / 1.212 | 2.524 / 2.524 | 4.822 / 4.822 |
| Cc, 25.77 um | 1.726 / 1.726 | 3.606 / 3.606 | 8.160 / 8.160 |
| Ch, 18.03 um | 1.277 / 1.276 | 2.524 / 2.524 | 4.756 / 4.756 |
| Ch, 17.1 um | 1.067 / 1.067 | 2.344 / 2.344 | 4.405 / 4.405 |

The straps as the readout draws them (a 2 um TopMetal1 strap from the top
plate out across the rim and a 1.2 um Metal5 strap from the bottom plate,
both 3 um beyond the plate) add about 0.14 fF from top to bottom, 0.31 fF
from top to substrate and 0.19 fF from bottom to substrate. They are
counted as routing.

The plate-edge part of a figure is what these capacitors put between its
nets, with the substrate on vss. On X it is Cc's top plate to the
substrate. On the output it is Ch's top plate to its bottom plate and to
the substrate, both on vss. Across Cf it is Cf's top plate to its bottom
plate. The bottom plates of Cf and Cc sit on the OTA output, which no
budget covers. The part is an estimate for the capacitor alone, and its
neighbours in the readout can shield some of it. The routing part is the
rest of the extracted figure. Note that the model's own perimeter term
(CJSW = 40 aF/um, 2.9 fF for Cf) may already hold some of the top-to-bottom
fringe that Magic adds, so the plate-edge part across Cf may be partly
counted twice.

## Effect on the gain

The held output is vdc + Q/Cf x k with k = Cc / (Cc + Ch + shunts), where
the shunts are what loads X and the output while the sample switch is
closed. With the drawn Cc (1000.3 fF) and Ch (441.4 fF), the shunts add
16.33 + 15.44 - 2 x 1.14 = 29.5 fF, so k falls by 2.0 % (0.5 % from the
plate edges, 1.5 % from the routing). The 5.46 fF across Cf sits in
parallel with Cf (499.8 fF) and takes another 1.1 % (0.24 % plate edges,
0.84 % routing). Together the wiring lowers the charge gain by about 3.1 %
against the drawn values without it, three times the 1 % row of the gain
error. The 1.14 fF from X to the output does not load k,
but once the sample switch is open it passes a share of X's moves to the
held output, about 1.14 / 457 of them with Ch and the output shunt.

## Ch trim

The spec's `shunt` is taken off Ch together with the nominal output load.
On the schematic 7 fF fitted the gain bench. On the extraction (capacitance
only, Ch at 18.03 um, 2 ns step, 2026-12-24) the gain bench read a gain
error of -2.91 % to -3.51 % at tt, which is the wiring above plus the
switches. With R and C and a 0.5 ns step it read -2.49 % to -3.49 %, then
with 3.2 fF from X to the output; the late reading lay 0.3 % to 0.7 %
below the early one, the share of X's next swing that the coupling passes
to the held output. Vdc then moved to the trunk between X and the output,
and Cc and Ch were drawn 10 um apart, which took that coupling from 3.23
fF to 1.14 fF.

A 3.2 % shortfall of k at about 1.53 pF on X and the output asks for about
49 fF less Ch, so `shunt` is now 56 fF and Ch is drawn at 17.1 um. The
gain bench on that extraction (`signoff sim signoff/readout.toml gain`,
2026-12-24 at 19:19 UTC) reads, in %:

| Corner | out1 early | out1 late | out2 early | out2 late |
|---|---|---|---|---|
| tt, vdc 0.05 V | +0.32 | +0.00 | -0.02 | -0.33 |
| tt, vdc 0.15 V | +0.34 | +0.02 | -0.00 | -0.31 |
| ss_hot, vdc 0.05 V | +0.62 | +0.33 | +0.31 | +0.03 |
| ss_hot, vdc 0.15 V | +0.64 | +0.36 | +0.33 | +0.05 |
| ff_cold, vdc 0.05 V | -0.09 | -0.44 | -0.46 | -0.80 |
| ff_cold, vdc 0.15 V | -0.07 | -0.41 | -0.44 | -0.78 |

out2 carries the 5 fF load (review S1), so it reads about 0.31 % below
out1. The late reading still lies 0.28 % to 0.34 % below the early one,
from the 1.14 fF that is left from X to the output. The worst reading,
-0.80 % at ff_cold, leaves 0.2 % to the 1 % row. The corners spread by
about 1.4 % because the extracted wiring capacitance stays at its typical
value while the MIM capacitors follow the wcs and bcs corners.

## Benches on the extraction

Sign-off runs the readout's benches on its extraction with capacitance
only (`parasitics = "c"` for the readout in `signoff/readout.toml`). The OTA
cell and the channel are extracted with R and C as before. The transient
benches step at most 2 ns, and the level bench reads the first sequencer
cycle. The reasons are the run times below, all at tt on the readout as
drawn on 2026-12-24, one ngspice thread each, on this 8-core machine with
other runs beside them.

| Supply bench, 2.04 us | Run time | channel_ua |
|---|---|---|
| R and C, 0.5 ns step | 200 s | 280.29 uA |
| R and C, 2 ns step | 173 s | 280.29 uA |
| R and C, 0.5 ns step, KLU | stopped after 10 min | |
| C only, 0.5 ns step | 94 s | 285.21 uA |
| C only, 2 ns step | 48 s | 285.21 uA |

With R, 5281 resistors (3429 of them on vdd and vss) split the nets into
pieces, and the matrix factoring took as long as the device models (82 s
each at 2 ns). The level bench's 30 samples would take about 100
core-minutes with R and C even at 2 ns and on the first cycle alone, more
than CI has on two cores for everything. With C only, the devices' models
take 90 % of the time.

The 2 ns step left the supply current equal to all printed digits and the
gain at ff_cold within 0.0013 % of a 0.5 ns run (worst reading -0.80008 %
against -0.80134 %). The level bench's first cycle read the same as its
second to 0.01 uV on mismatch sample 1 at tt (-0.00958 against -0.00957 mV),
so each sample now simulates 1.16 us for each vdc end instead of 2.14 us.

What the capacitance-only netlist leaves out was measured on the R and C
extraction of the same layout (Ch at 17.1 um) with `signoff sim` on a copy
of the configuration without the readout's `parasitics` line:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| reset margin, C only, deg | 61.01 | 61.80 | 58.19 |
| reset margin, R and C, deg | 59.57 | 60.52 | 56.89 |
| output noise, C only, uV | 574.3 | 591.4 | 543.3 |
| output noise, R and C, uV | 645.2 | 675.1 | 599.6 |

The wiring resistance takes 1.3 to 1.4 degrees off the reset margin, which
leaves 1.9 degrees to the 55 degree row at ff_cold. The noise difference is
the thermal noise of about 22 ohm of wiring in series with Ch, the lead from
the out1 pin to Ch's top plate (11.8 ohm) and Ch's return to the vss pin.
98 % of it lies above 1 GHz, where Ch no longer filters it and the bench's
ideal pin with its 2.5 fF load integrates it up to the 100 GHz stop: with
the stop at 1 GHz both netlists read 567.1 and 565.4 uV. Below 1 GHz the
wiring in the OTA's loop and bias adds about 1.7 uV. The supply current
with R is 4.9 uA a channel lower, from the drop on vdd and vss between the
bias block and the channels; its effect on the headroom was not run.

