# Output noise after CDS

Work in progress (issue 16). What exists and what each figure came from:

- `bin/habsize bench noise -cell readout` runs .noise on the static phase
  (reset and clamp open, sample closed, 2 pF source, nominal load) from
  100 Hz to 100 GHz at 20 points a decade, applies the CDS transfer
  4 sin^2(pi f dt) with dt = 300 ns exactly on each piece of the table, and
  adds the clamp's kT/C from the capacitance of X and the hold node read by
  an AC current at 10 kHz. The DC paths of the static phase are 1 GH
  inductors, which set the operating point and add no noise.
- `bin/habsize budget readout -method inject` injects 1 pA between drain and
  source of every device (and from gate to source for the gate current's
  shot noise), takes each device's drain and gate current noise from a
  one-device .noise at its own operating point, with the parts by source,
  and sums the terms by group, with the exact CDS weighting and the memo's
  band-limited form.

Figures of single runs on the schematic at tt on 2026-12-24 (this
session's runs in /tmp, not kept):

| figure | value |
|---|---|
| bench: out_uv (both channels) | 574.7 uV |
| bench: CDS part of .noise to 100 GHz | 572.3 uV |
| bench: clamp kT/C at 1.5037 pF | 52.5 uV |
| bench: corner_khz | 595.7 kHz |
| budget: after CDS, exact weighting, 100 Hz to 1 GHz | 571.0 uV |
| budget: after CDS, memo's band-limited form | 571.3 uV |
| budget: .noise of the same case and range | 565.9 uV |
| budget against .noise, worst ratio in power | 1.137 at 501 MHz (within 0.6 % up to 10 MHz) |
| budget: power by group | sinks 35.4 %, mirror 29.1 %, pair about 21 %, stage 2 4.2 %, load 4.7 % |

Not done yet: the noise bench is not in signoff/readout.toml, the budget at
ss_hot and ff_cold, the test of the budget against .noise in CI, the hand
calculation of out_uv, and the levers. The pending rows stay.
