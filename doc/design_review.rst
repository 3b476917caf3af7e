Design review
=============

The findings R1 to R13 come from the review of the plan that was made before any design work. Each row names the failing case, how serious it is, what the design does about it, and the test or run that covers it now. "Not yet covered" means that the part it concerns is not built yet; the item then stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The Miller capacitor cut to a quarter keeps 68 to 77 degrees in the amplify phase, so a bench that looks only at that phase passes it. The reset phase (beta near 1 through the reset switch, Cc on the output) is the tight loop.
     - serious
     - ``bench/loop.sp`` measures both phases and prints each margin as ``pm_deg``. ``habsize size`` compensates the OTA for the reset phase: 66.7, 67.3 and 64.3 degrees at tt, ss_hot and ff_cold on the extracted layout (``doc/sizing.md``). With the Miller capacitor cut to a quarter the reset margin falls to 3.5 degrees at ff_cold while the amplify phase keeps up to 70.5 degrees, so the reset phase carries the catch, as the plan expected.
     - ``bin/habsize bench loop`` on the extracted readout in ``signoff run`` at tt, ss_hot and ff_cold (61.01, 61.80 and 58.19 degrees of reset margin, ``doc/extraction.md``); fault miller_quarter (``tests/faults/miller_quarter.patch``, now in the readout's channels too), caught by spec:phase_margin
   * - R2
     - The loop runs through Cf inside the extracted readout, so a plain deck cannot cut it for Tian's probe.
     - serious
     - For the OTA cell alone the feedback network is in the deck and the probe sits at the OTA's inverting-input pin, so a plain deck serves. On the readout, ``bin/habsize bench loop`` flattens the netlist, moves the MOS gates on each input net to a probe port, finds the OTA output through the feedback capacitor, and runs Tian's probe in both phases. Sign-off judges the phase-margin row on ``readout_ota`` until the readout is drawn, because a row on a cell without layout can't pass.
     - ``tests/cut.test`` (one gate moved and nothing else, a missing net, two or no feedback capacitors, a flat netlist; a one-channel readout reads the OTA cell's margins within 0.05 degrees); ``tests/loop.test`` (probe against an ideal OTA)
   * - R3
     - X swings to 0.93 V with vdc at 0.6 V, where single NMOS switches reach 60 kohm to 1 Mohm and a transmission gate has a dead band.
     - serious
     - vdc is limited to 0.05 V to 0.15 V; gain, settling and level run at both ends.
     - settle, gain and level benches at vdc 0.05 V and 0.15 V in ``signoff run`` on the schematic (settling at most 164.7 ns at ss_hot, with both channels stepped and with out2 alone); the slow-cold crossing is not run yet
   * - R4
     - The gain budget counted only the finite loop gain; switches, the bottom plate of Cc and a low OTA gain add up to -2 %.
     - serious
     - Cc's bottom plate on the OTA output, Ch's on vss, 5 fF shunt budget on X and the output. The OTA now has a folded-cascode first stage and reaches 71.0 dB at ss_hot at the gain bench's slope points after extraction (rows F1 and F2 below).
     - loop bench prints ``ota_gain_db`` at 0.425 V and 0.675 V and ``ota_gain_end_db`` at 0.3 V and 0.8 V; gain bench on the schematic, at most 0.37 % at ff_cold with 5 fF on the output; extraction figures not yet covered
   * - R5
     - The output held its CDS value for only 100 ns a cycle.
     - serious
     - sample asserted at tick 6 under the clamp and released at tick 28; the output is valid until tick 6 of the next cycle.
     - ``rtl/tb/phase_sequencer_tb.v`` (``tests/sequencer.test``), every edge against the table; gain and level benches read 40 ns after tick 28 and 10 ns before tick 6 of the next cycle
   * - R6
     - A combined trnoise transient needs about 33,000 cycles to resolve the 1/f suppression.
     - serious
     - White and 1/f sources run separately, the 1/f one scaled up, about 200 cycles each at tt.
     - not yet covered (cds_noise test)
   * - R7
     - A removed clamp dummy (about 0.5 mV) and an early clamp (common to both channels) cannot reach the 5 mV mismatch row.
     - serious
     - Our own switch-dummy check and the sequencer's phase-order test catch them; the shifts are measured and written here. A clamp released 40 ns before the reset ends (tick 6, as the fault does) shifts the held level of both channels by 2.17 mV at tt, 1.50 mV at ss_hot and 3.07 mV at ff_cold (``bench/order.sp`` on the schematic, ``doc/readout.md``).
     - fault clamp_early (``tests/faults/clamp_early.patch``), caught by ``make sequencer-test`` with 'phase order:'; fault dummy_removed (``tests/faults/dummy_removed.patch``), caught by ``bin/habsize check dummies`` on the extracted readout with 'dummy check: xch2 clamp: no dummy'. Without channel 2's clamp dummy, out1 - out2 reads +1.41 mV at vdc 0.05 V and +1.50 mV at 0.15 V (level bench at tt without mismatch on the capacitance-only extraction, 2026-12-24), three times the plan's 0.5 mV and still under the 5 mV row
   * - R8
     - Adding the sample switch's kT/C to a .noise result that already holds it counts it twice.
     - minor
     - Only the clamp's kT/C is added; .noise runs to at least 100 GHz. The bench reads the capacitance at X and the hold node with an AC current (1.5037 pF at tt) and adds kT/C once: 52.5 uV of 574.7 uV at tt (``doc/noise.md``).
     - ``bin/habsize bench noise`` in ``signoff run`` on the schematic at tt, ss_hot and ff_cold; ``tests/noise.test`` (out-hand: the bench against a hand value with the sample switch's kT/C and the clamp's, 1.45 in power at tt, held between 1 and 2); ``tests/budget.test`` (the injection budget with the clamp against the bench within 5 % in power, 573.4 against 574.7 uV at tt)
   * - R9
     - An AC run at the output misses the CDS transfer, and a 1 MHz tone aliases to DC.
     - minor
     - The psrr bench applies the CDS transfer to the tracking-phase rejection.
     - ``bin/habsize bench psrr`` in ``signoff run``: 14.1 dB to 14.3 dB against the 40 dB stretch row; ``tests/cut.test`` holds the CDS factor (4.18 dB at 1 MHz and 300 ns); ``tests/psrr.test`` holds the printed figure against a transient with a 5 mV, 1 MHz tone on vdd through the sequencer, read in the hold window at four tone phases: 14.08 dB against 14.23 dB at tt on the schematic, within 0.5 dB, where a factor of 2 or dt = 640 ns fails
   * - R10
     - ngspice drops ``option temp`` at the ``reset`` that ``alterparam`` needs, with no message.
     - minor
     - charac runs one process for each corner and temperature with ``.temp`` and no ``reset``, and checks the temperature that ngspice reports back. The loop bench sets neither temperature nor supply itself; signoff writes ``.temp`` and vdd for each corner, and the bench uses ``alter`` on sources only.
     - ``tests/charac.test``: hot-cold (ss at 85 C and -40 C differ by more than ten times in current at 0.3 V), temperature-dropped (a run reported at another temperature is an error)
   * - R11
     - Table V's rounded rows sum to 71.5 uV, not the memo's 71 uV, and the op-amp terms recompute to 28.6, 36.0 and 21.3 uV.
     - minor
     - The regression follows the memo's route and prints the recomputed terms without asserting them.
     - ``tests/budget.test`` (memo-route: 52, 71 uV and 75 dB within 0.5 uV and 0.1 dB; memo-split: 2.13, 3.05, 5.80, 10.64 and 19.58 for f^-0.88; memo-recompute prints 28.6, 36.0 and 21.3 uV)
   * - R12
     - The closed-loop time constant was 12.6 ns, not 20 ns; a 40/1 um stage-2 load has 0.255 V of saturation voltage at ss_hot; an L = 0.5 um pair has its 1/f corner near 690 kHz.
     - minor
     - The stage-2 load (25/0.7 um units) saturates at 0.139 V at ss_hot with the output at 0.8 V, and ``habsize size`` estimates the same. The pair is 39.7/1 um a side; its 1/f corner with the sinks is above 1 MHz (``doc/sizing.md``), so the 1/f stretch row is expected to miss.
     - ``tests/ota.test`` (load headroom at ss_hot, with a narrower bias diode just past 0.15 V); ``tests/noise.test``; the noise bench's ``corner_khz`` in ``signoff run`` (stretch row, printed): 595.7, 612.1 and 577.0 kHz at tt, ss_hot and ff_cold on the schematic, set by the 3.04/0.5 um mirror units (171.5 of 181.4 uV of the 1/f after CDS at tt, ``doc/noise.md``)
   * - R13
     - cds_noise dominates CI time.
     - minor
     - tt only, 2 ns noise step, fixed cycle count.
     - not yet covered (CI time report)

Second review
-------------

Three more cases came from a second reading of the plan and the specification, with no simulation behind them. Each held for the plan as written, and each is now a rule of the channel's benches.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - #
     - Failing case
     - Rule for the part
     - Status
   * - S1
     - The output is the bare hold capacitor and no load is stated. With Cc = 1 pF and Ch = 0.5 pF, 20 fF of wiring and gate at out1 lowers the gain by 20/1520 = 1.3 % while the sample switch is closed, on top of the budgeted 0.8 %.
     - The port table of the readout states the load on out1 and out2 with its tolerance. The nominal load counts as part of Ch, and the gain and settle benches run at both ends of the load range.
     - out1 and out2 drive 0 to 5 fF, 2.5 fF nominal, counted in Ch (port table in ``doc/readout.md``). The gain and settle benches run channel 1 with no load and channel 2 with 5 fF: gain error +0.06 % and -0.27 % at tt.
   * - S2
     - The bench meters its charge through its own cap_cmim, so at the low capacitor corner it delivers 225 fC instead of 250 fC. X then stops near 0.48 V where a real full-scale charge would take it to 0.52 V, above the 0.5 V the NMOS switches need, and a settling failure there stays hidden.
     - The gain bench keeps the metered charge, because only the ratio counts there. The settle bench scales its metering step so that 250 fC arrives at every capacitor corner, and runs small capacitors with slow devices at -40 C and 1.08 V.
     - The settle bench measures its cap_cmim by an AC run at each corner and scales the step to 250 fC. Small capacitors with slow devices at -40 C and 1.08 V are a crossing that ``habsize verify`` will run; not run yet.
   * - S3
     - The output must stay valid until tick 6 of the next cycle, but gain and level are read just after the sample release at tick 28. At tick 0 the reset moves X by up to 0.33 V, and 2 fF between X and the output shifts the held value by about 1.3 mV, 0.4 % of full scale. Hold leakage is missed in the same way.
     - The gain and level benches read at two instants, just after tick 28 and just before tick 6 of the next cycle, and both values are printed and judged.
     - The gain and level benches read at both instants and print both; they agree within 0.01 % of gain and 0.001 mV of level on the schematic.

Folded-cascode first stage
--------------------------

The first-cut OTA reached only 52.3 dB at ss_hot, so the plan moved to a folded-cascode first stage. That change went through one more design review against the requirements and the plan, worked from calculations on the plan and the kit's model files, and the findings F1 to F6 came out of it. The loop figures below are from the extracted layout (``signoff run``), the others from the tests named.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The gain budget adds to 0.98 % at 66 dB, and the gain was measured only at the ends of the output range.
     - serious
     - The loop bench runs the amplify phase at 0.3, 0.425, 0.675 and 0.8 V out through a 10 Mohm DC path, and prints the gain at the slope points as ``ota_gain_db``: at least 73.7, 71.0 and 76.4 dB at tt, ss_hot and ff_cold after extraction, and 70.9 dB on the schematic at ff, 85 C, 1.08 V.
     - ``signoff run`` (ota_dc_gain row, on the extracted layout); ``tests/loop.test`` (output levels within 10 mV, the ff, 85 C case)
   * - F2
     - The sink and cascode stack hangs from the stage-2 gate, so at ff, 85 C, 1.08 V its headroom is gone.
     - serious
     - Stage 2 at gm/ID 7.6 and 25.3 um of gate, sinks at L = 3 um, and cascode bias diodes sized by ``habsize size`` with each cascode's body effect. Every device keeps 50 mV at ss_hot, ff_cold and ss at -40 C. At ff, 85 C, 1.08 V the NMOS cascodes keep nothing at 0.8 V out, the PMOS cascodes 44 mV and the reference diode 19 mV. The gain there still meets 70 dB at the slope points. The limit is the NMOS threshold, as ``doc/sizing.md`` explains.
     - ``tests/headroom.test`` at four cases and both output levels, a listed miss in ``tests/misses``; ``tests/loop.test`` (ff, 85 C gain)
   * - F3
     - At 6.0 MHz of amplify crossover, 0.1 % settling takes 193 ns to 195 ns after extraction, against 200 ns.
     - minor
     - Not met: 5.29 MHz at ss_hot after extraction. ``habsize size`` puts the reset margins first and gives the crossover what is left within 300 uA (``doc/sizing.md``). The reason of the settling row in ``signoff/pending`` names it.
     - loop bench ``ugf_mhz``; settle bench on the schematic, 164.7 ns at ss_hot with both patterns after the change of the bias below
   * - F4
     - The sinks and mirror raise the white noise by about 1.9, and their 1/f was left out.
     - minor
     - .noise on the OTA at tt: 34.6 nV/sqrt(Hz) at 1 MHz, of which 24.1 nV/sqrt(Hz) is channel thermal noise, against 24.1 nV/sqrt(Hz) from 8kT(2/3)/gm1 x (1 + gm_sink/gm1 + gm_mirror/gm1) with the kit's PMOS thermal factor; 623 nV/sqrt(Hz) at 1 kHz. gm_sink/gm1 is 3.2.
     - ``tests/noise.test``; the injection budget (``doc/noise.md``, ``make budget``): after CDS at tt the sinks carry 35.4 % of the output power, the mirror 29.1 % (its 1/f 171.5 uV), the pair 20.9 %; ``tests/budget.test`` holds the budget against .noise at tt
   * - F5
     - A tail of three units has no headroom at ss_hot.
     - minor
     - Five units, fed from a PMOS diode at a lower density than the first cut; 147 mV of headroom at ss_hot.
     - ``tests/headroom.test``
   * - F6
     - With sinks equal to the tail, a reset at 0.8 V out starves one cascode branch.
     - minor
     - The spec sets the sinks at 1.3 times the tail, because they lose about 7 % against their mirror ratio at their lower VDS. They carry 1.26 to 1.36 times the tail over tt, ss_hot, ff_cold, ss at -40 C and ff at 85 C. The mirrored bias branch MNB2 is cascoded from vcn, so the tail follows the sinks over the corners.
     - ``tests/fold.test``; the settle bench's measured cycle starts from a reset at 0.8 V out after a full-scale cycle, and settles within the row at every corner

The review could not judge the bias start-up from the plan. The first start-up test ramped the supply to 1.08 V (ss_hot) and to 1.32 V (ff_cold) only, and missed the all-off state at ss, -40 C that the review of the channel found (P2 below). ``tests/startup.test`` now holds both cells at three cases with a ramp and a step, and ``make startup-grid`` runs 18 cases and three supply shapes (``doc/readout.md``, Start-up).

Found while sizing with habsize
-------------------------------

Two traps turned up while the tool's estimates were set beside the loop bench; neither came from a review.

- The loop bench set ``.param vdd=1.2`` itself. ngspice keeps the last definition of a parameter, so this line overrode the supply that sign-off writes for each corner, and every loop figure at ss_hot and ff_cold before this sizing was taken at 1.2 V. It was found by reading the deck that sign-off runs. The bench now sets neither supply nor temperature, and ``habsize::bench::loop_deck`` refuses a bench that does.
- PSP's ``cgg`` leaves out the overlap capacitances, a third of the gate capacitance at L = 0.13 um. The tables add them, and ``tests/charac.test`` (gate-capacitance) holds the sum to an AC run.

Found while building the channel
--------------------------------

- The shared pbias settled the readout too slowly. A full-scale step at the outputs kicked pbias by about 25 mV through the gate-drain capacitance of the stage-2 loads, and with the 5 uA pbias diode of the OTA cell it recovered with a time constant near 100 ns: settling took 253 ns at tt and 254 ns at ss_hot on the schematic. Holding only the load gates on an ideal copy of pbias gave 178 ns at ss_hot and holding only the tail gates 252 ns, so the load current is the path. The pbias branch of the shared bias now has six units (30 uA), which gives 152 ns at tt and 171.7 ns at ss_hot. The change costs about 12 uA a channel and was reviewed once more (P1 to P6 below). The same stiffer pbias takes 5 degrees off the reset margin of the readout against the OTA cell alone (``doc/readout.md``).
- Sign-off's mismatch statistic takes one value a sample, while the level bench reads at two instants and two vdc ends. The bench prints the reading of largest magnitude, with its sign, as ``mismatch_mv`` and every reading beside it; ``tests/benches.test`` holds the pick in three orders.
- A d_cosim library that fails to load is not an ngspice error: the run goes on with every phase low, and the level, supply and order benches then printed plausible numbers on an ideal readout. Every bench that uses the sequencer now measures the first sample edge, so such a run fails (``tests/benches.test``, missing-sequencer cases).
- The gain bench at tt read -0.23 % with no load before Ch was trimmed by a fitted 7 fF for the switches on X and the output (review P4), and -0.89 % with 10 fF of load; the first output load range of 0 to 10 fF reached -1.02 % at ff_cold. The load range is now 0 to 5 fF and Ch is trimmed, which leaves at most 0.37 % at ff_cold on the schematic and room for the 5 fF of wiring the extraction budget allows.

Review of the shared bias and the channel
-----------------------------------------

The six-unit pbias branch, the output load range, the trimmed Ch, the channel's switches and the loop measured on the readout went through one more review, given only the requirements and the changed plan, which worked the cases with ngspice probes of its own (ideal phase sources on the sequencer's tick table). The review reproduced the bias current (50 uA), the settling (152.7 ns at tt, 172.9 ns at ss_hot) and the readout's reset margin (63.3 degrees at tt).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The phase-margin row is judged on ``readout_ota``, but the readout's reset margin is about 5 degrees lower at every corner (63.5, 64.1 and 60.8 degrees at tt, ss_hot and ff_cold on the schematic). At ff, 85 C, 1.08 V the review's probe read 55.7 degrees with the capacitors at bcs; ``bin/habsize bench loop`` reads 60.5 degrees there with typical capacitors. The loss comes from the stiffer pbias (one channel on the six-unit bias reads 63.8 degrees at tt).
     - serious
     - The row now judges the readout's own loop on its extraction (bench ``loop``, ``bin/habsize bench loop -cell readout``); readout_ota keeps its deck as the cell figure ``loop_ota``, which no row judges. The extracted readout reads 61.01, 61.80 and 58.19 degrees with C only and 59.57, 60.52 and 56.89 degrees with R and C (``doc/extraction.md``). The compensation still has to win back margin at ff_cold and at the two passives crossings, ss and ff at 85 C and 1.08 V with bcs capacitors and resistors, where the extracted readout fails the row with 53.1 and 53.7 degrees (sign-off in the clean-clone CI run of commit 00cbbc2). ``habsize size`` does not model the passives corners yet. The review's random draw, MNB3's gate moved from ibias to vdd, is the fault mnb3_vdd: on the drawn readout vcp falls to 9 mV against its diode copy at 0.45 V, so the loop bench's bias check refuses to measure and the row has no figure at any corner. Sign-off counts a refused run as no catch (its fault run of 2026-12-24 said so), so the patch is held by a test instead.
     - spec:phase_margin in ``signoff run``; fault miller_quarter; ``tests/cut.test`` (bench-loop-mnb3, the patch ``tests/faults/mnb3_vdd.patch`` on a copy of the schematic); ``tests/cut.test`` (bench-loop-reset, a listed miss that now records the gap between the cell and the readout); spec:phase_margin_crossings at ss_hot_bcs and ff_hot_low_bcs, which fails and is listed in ``signoff/pending``
   * - P2
     - At ss, -40 C, 1.08 V the bias starts only as leakage charges vcn: the pbias branch's cascode MNB2C takes its gate from vcn, and vcn is fed from a copy of pbias. The review's probe took 16.8 us to full supply current after a 1 us ramp and 32.9 us after a 20 us ramp; with the one-unit branch of the OTA cell the bias had not started after 60 us. No bench sees it, because each starts from a DC operating point; at ss, -40 C the readout's operating point itself lands with pbias and vcp near 0 V.
     - serious
     - Fixed by the change of the bias below: MPB2 is a copy of the vcp diode MPBC, so vcn comes from ibias through MNB3 and no longer waits for pbias. The change had its own review (B1 and B2).
     - ``tests/startup.test``: both cells at ss, -40 C, 1.08 V, ff, 85 C, 1.08 V and tt with a 1 us ramp and a step, every bias line within 2 % of its operating point within 1 us of the supply; the old bias and a copy without MPB2 fail the same test; ``make startup-grid`` (18 cases, three supply shapes, ``doc/readout.md``)
   * - P3
     - A channel driven to four times full scale moves its neighbour's held output by 1.02 mV at ss_hot (0.47 mV at tt), through its collapsing sinks, ibias and the pbias branch. With the one-unit branch it was 7.3 mV to 9.3 mV. Plain full scale on the neighbour moves a channel by 0.02 mV to 0.05 mV.
     - minor
     - No requirement covers overload. Left as it is; a filter on the pbias branch's mirror gate would cut it.
     - not covered (no crosstalk bench yet)
   * - P4
     - The 7 fF taken off Ch is a fit, not a capacitance: about 9.8 fF of switch capacitance on X and the output against the sample switch's charge, which adds +0.17 % of gain at tt, over its 0.15 % budget line, and the OTA's finite gain.
     - minor
     - ``doc/readout.md`` calls the trim a fit; it is refitted from the gain bench after extraction. The gain bench also prints ``error_tracking_pct``, the slope read 10 ns before the sample release: -0.10 % to -0.44 % at tt against +0.06 % to -0.27 % held, which shows the switch charge.
     - gain bench (``error_tracking_pct``); ``tests/benches.test`` (benches-gain-tracking)
   * - P5
     - With pbias fixed, settling at ss_hot now depends on vcn and ibias (held fixed they give about 130 ns against 172.9 ns), and both channels at full scale settle 20 ns slower than one.
     - minor
     - None needed for the row; the settle bench keeps both channels at full scale, the slow case.
     - settle bench
   * - P6
     - The bias takes 25 uA a channel against the 20 uA line of the budget.
     - minor
     - The supply bench counts ibias and the whole bias: 288 uA a channel at ff_cold on the schematic, within the 300 uA target and the 400 uA row. The review's operating point at ff, 85 C, 1.08 V reads 303 uA.
     - supply bench

Checked and found sound by the same review: the gain row with the 0 to 5 fF load at every corner and both vdc ends, the level difference at zero charge (-0.03 mV to -0.06 mV), the sample switch without a dummy (its -3 mV to -5 mV is common to both channels), the polarity of the dummies, crosstalk at plain full scale, noise (about 590 uV in a like-for-like run, 8 uV more with the six-unit bias) and settling at every corner and crossing within 174 ns.

Change of the bias: MPB2 copies the vcp diode
---------------------------------------------

P2 is fixed by a change of the bias topology in both cells. MPB2, which fed the NMOS diode MNBC from a copy of the pbias diode, is now a copy of the vcp diode MPBC (gate vcp, the bias_cp size), so vcn comes from ibias through MNB3, MPBC, MPB2 and MNBC, and pbias needs only vcn. The change adds no device and no current. It was studied on copies of the schematic, then reviewed in one reading given only the requirements and the changed plan, which checked its doubts with short ngspice runs on copies of the schematics. The review found no serious fault in the start-up itself. ``tests/startup.test`` and ``make startup-grid`` hold the start-up (``doc/readout.md``, Start-up).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - The old MPB2 passed the pbias kick of a full-scale step into vcn, which shortened the end of the settling when one channel steps alone and lengthened it when both step. The settle bench stepped both channels together only, so it saw one of the two patterns. On copies of the schematic at ss_hot, the review read 151.7 ns (one channel) and 171.7 ns (both) with the old bias, and 164.2 ns and 137.7 ns with the new one: the worst case improves, but it is now the pattern the bench did not run.
     - serious
     - The bias change is kept. The settle bench steps both channels in cycle 1 and out2 (the loaded channel) alone in cycle 2 with channel 1 idle, prints t_ns for every stepped output, and the row takes the worst. ``make settle-patterns`` runs the bench with the new bias and with MPB2 back on pbias: at ss_hot the worst is 170.6 ns with the old bias (both channels) and 164.7 ns with the new one (out2 alone); at ff, 85 C, 1.08 V it is 172.4 ns and 145.1 ns, both with both channels stepping (``doc/readout.md``).
     - settle bench in ``signoff run`` at tt, ss_hot and ff_cold on the schematic, both patterns; ``make settle-patterns``; ``tests/benches.test`` (both patterns on the ideal readout, with hand-worked answers)
   * - B2
     - vcp follows vdd by only 0.90, because MNB3 is not cascoded, and MPB2 turns the rest into current, so vcn's supply sensitivity rises from 0.016 to 0.065 V/V. At ff, 85 C, 1.32 V with the output at 0.8 V the NMOS cascode keeps -8 mV of VDS - VDSAT, a case on neither the headroom nor the gain list.
     - minor
     - ff and fs at 85 C and 1.32 V join the cases of ``habsize size`` (its estimates and the loop bench of ``-check``), ``tests/headroom.test`` and ``tests/loop.test``. The sink margin of the spec goes from 80 mV to 70 mV, which sets vcn about 9 mV lower through a wider MNBC (1.02/2 um in place of 0.95/2 um). The NMOS cascodes then keep 0.5 mV at ff, 85 C, 1.32 V and 24 mV at fs, 85 C, 1.32 V, with the output at 0.8 V, still short of 50 mV, and the sinks keep 64 mV or more at every case of the test. The gain at the slope points is 71.6 and 72.6 dB at ff and 72.2 and 73.6 dB at fs, 85 C, 1.32 V. Cascoding MNB3 was the other fix offered; it adds a device and a bias gate, and was not needed for the gain row.
     - ``tests/headroom.test`` at six cases (headroom-design, a listed miss with these figures); ``tests/loop.test`` (ota-gain-ff-hot-high, ota-gain-fs-hot-high); ``habsize size -check`` (``doc/sizing.md``)

Checked with no failing case by the same review: vcn mismatch (4.1 mV sigma over 120 samples, shared by both channels), supply rejection to the output, noise from the bias lines, crosstalk (0.2 uV on out2 for a full-scale charge on channel 1), start-up with ibias arriving 5 us after the supply or ramping over 100 us, the reset margin (within 0.1 deg) and the headroom of the bias devices. The review could not reproduce the false operating point with pbias near 0 V, and noted that with the reset open the OTA output sits at a rail while every bias line reads right.

Found while repairing the bias
------------------------------

- ngspice's operating-point search fails on the readout at ss, -40 C, at 1.08 V and 1.32 V, and its transient fallback lands on a false point with pbias and vcp near 0 V. The outputs out1 and out2 see only Ch and the open sample switches at DC. One tera-ohm from every node to ground (``.option rshunt=1e12`` in the start-up decks) lets gmin stepping converge in every case of the start-up grid; a ``.nodeset`` at the settled values does not. The benches run without it: at tt, ss_hot and ff_cold the search converges by source stepping onto the true point, and the operating-point check of every bench refuses a false one. The slow-cold crossing of ``habsize verify`` will need the option in the benches too.
- Every bench now checks the operating point before it prints a figure: pbias, vcp and vcn within 80 mV of copies of their diodes at the branch current, and the OTA outputs within 80 mV of vref while the reset is closed (``doc/readout.md``, Benches). In the loop benches the 10 Mohm DC path that sets the amplify phase's output level also held the output at vref in the reset phase, so a reset that never closed measured the amplify loop and passed the check. The reset phase now opens that path.
- A random fault draw of the review moved the sample release to tick 24. The settle bench took its final value at the fixed tick 28 and read 180.1 ns at every corner, the release instant. It now finds the sample's falling edge in the simulation and refuses to print t_ns unless the output has stayed in the band for 60 ns before the release; the planted change is refused on the schematic (``tests/benches.test``).
- ngspice runs its device models on two threads unless ``num_threads`` is set, whatever ``OMP_NUM_THREADS`` says. ``habsize::spice::run`` and sign-off's ``[spice]`` settings now set it to one.

Review of the extracted sign-off
--------------------------------

Before the readout's rows moved onto its extraction, the changed plan went through one more review, given only the requirements and the plan: the readout judged on its extraction with capacitance only, a 2 ns maximum step in the transient benches, the level bench on the first sequencer cycle, and Ch trimmed by a 56 fF ``shunt``. The review ran no simulations. The runs named below were made afterwards on the layout as drawn (``doc/extraction.md``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - X1
     - With capacitance only, no row sees wiring resistance; the case for leaving R out was made before the step and the level bench were shortened.
     - serious
     - Timed again at the 2 ns step: R and C still took 3.6 times as long (173 s against 48 s for the supply bench), and matrix factoring took as long as the models. The 30 level samples alone would take about 100 core-minutes. The readout stays on capacitance only; the figures of both netlists stand side by side.
     - ``doc/extraction.md`` (Benches on the extraction)
   * - X2
     - The two netlists' figures were first compared at different steps and Ch sizes.
     - minor
     - Loop and noise were run again on the R and C extraction of the trimmed layout at every corner; the C-only noise at tt was run again on it (574.3 uV).
     - ``doc/extraction.md``
   * - X3
     - The drop on vdd and vss between the bias block and the channels moves the mirrors (4.9 uA a channel less supply current with R), and the NMOS cascodes have almost no headroom left at ff, 85 C.
     - moderate
     - Not run. The per-device operating points with R at each corner remain to be compared with C only.
     - not yet covered
   * - X4
     - The reset margin with R may be lower than with C only.
     - serious
     - Run with R and C at every corner: 59.57, 60.52 and 56.89 degrees against 61.01, 61.80 and 58.19 with C only, so R takes 1.3 to 1.4 degrees and ff_cold keeps 1.9 degrees to the row.
     - ``signoff sim`` on the R and C configuration, outside CI (``doc/extraction.md``)
   * - X5
     - The output noise reads 645 uV with R and C against 574 uV with C only.
     - serious
     - Traced with the per-element .noise summary at tt: 22 ohm of wiring in series with Ch (the lead from the out pin and Ch's return to the vss pin) gives 291 uV, 98 % of it above 1 GHz, where Ch no longer filters and the bench's ideal pin integrates to 100 GHz. Stopped at 1 GHz both netlists read 567.1 and 565.4 uV. The wiring in the OTA's loop and bias adds 1.7 uV below 1 GHz. The row stays on C only; the bench's stop frequency on an R netlist is an open point of ``doc/noise.md``.
     - per-element noise study of 2026-12-24 (``doc/extraction.md``); not a test
   * - X6
     - A 2 ns step might move the settling and the gain near their bands.
     - moderate
     - The gain at ff_cold moved by at most 0.0013 % against 0.5 ns, and the supply current not at all. Settling at 0.5 ns was not run again.
     - ``doc/extraction.md``; settling not yet covered
   * - X7
     - The first cycle starts from an operating point with in, x and out floating; one sample at tt was compared.
     - minor
     - Only mismatch sample 1 at tt was compared (first and second cycle equal to 0.01 uV). The other samples and corners were not.
     - ``doc/extraction.md``; not yet covered beyond one sample
   * - X8
     - The 1.14 fF left from X to the output puts 0.28 % to 0.34 % between the early and the late gain reading.
     - moderate
     - Not fixed; the trim centres the spread. Spacing or a shield between X and the output would win back about 0.3 %.
     - gain bench in ``signoff run``
   * - X9
     - The wiring capacitance stays typical while the MIM capacitors follow the corners, and the MIM mismatch (about 0.18 % of gain at 3 sigma) is not in the gain row, which runs without mismatch.
     - moderate
     - Not run. The worst reading, -0.80 % at ff_cold, leaves 0.2 %.
     - not yet covered
   * - X10
     - Magic's plate-edge fringe (1.2 fF across Cf) may count again what the MIM model's perimeter term already holds, so the trim would correct a capacitance that silicon lacks.
     - minor
     - Not resolved; ``doc/extraction.md`` states the possible double count.
     - ``doc/extraction.md``
   * - X11
     - The CI time must hold for every check at once, not one bench.
     - serious
     - Measured on a clean clone (closing note of this change).
     - ``.ci/run``
