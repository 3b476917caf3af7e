# habsize

habsize is a Tcl sizing tool for analog blocks on the IHP SG13G2 kit. It runs ngspice 45 on the kit's models and writes netlists and sizes that the layout script reads. We prove it on a two-channel charge-integrating readout at 1.2 V: each channel is a two-stage OTA with a MIM feedback capacitor and a reset switch, followed by a coupling capacitor, a clamp and a correlated double sampler. The readout is sized, drawn with the kit's PCells, extracted and signed off from this repository.

The first cell is the OTA, `readout_ota`, a two-stage Miller amplifier with a folded-cascode first stage and a PMOS input pair. `bin/habsize charac` writes gm/ID tables of the kit's devices, and `bin/habsize size ota -spec specs/readout.tcl` sizes the OTA from them and the design choices in the spec. It writes `design/readout_ota.sizes.json` and the netlist `design/readout_ota.spice`, the channel's sizes and netlist `design/readout_channel.sizes.json` and `design/readout_channel.spice`, the two-channel readout with its shared bias `design/readout.spice`, and the bench parameters `design/readout_bench.spice`. `layout/readout.py` draws the OTA, the channel and the readout (two mirrored channels around the shared bias, joined by Metal5 buses) from the same sizes with the helpers in `layout/draw.py`. `rtl/phase_sequencer.v` makes the phases rst, clamp and sample and the benches' charge strobe xfer, and the benches run its Verilator build through ngspice's d_cosim. `doc/sizing.md` gives the OTA's sizing and figures, `doc/readout.md` the channel, the readout, their ports, benches and figures, and `doc/noise.md` the output noise, its budget and the levers, and `doc/extraction.md` the parasitics of the extracted readout and the trim of Ch.

## Commands

On a machine of the project's kind (Debian 13 with ngspice 45, KLayout, Tcl 8.6 with tcllib, Verilator, Icarus Verilog and the IHP kit under `$PDK_ROOT`, default `/opt/pdk`):

| Command | What it does |
|---|---|
| `make` | builds the device tables, sizes the OTA and writes the channel and readout netlists, draws the three cells, extracts the readout as sign-off does, builds the sequencer under `build/` and signs it all off |
| `make test` | builds the same, runs the tests in `tests/` and the whole sign-off, and ends with a line `N passed, N failed` |
| `bin/habsize charac -dev "sg13_lv_nmos sg13_lv_pmos" -L "0.13 0.5 1 2" -corners "tt ss ff"` | one ngspice run per device, process and temperature; gm/ID, ID/W, gm/gds, fT, capacitance and 1/f tables as CSV in `build/charac/` (`-temps`, `-vds`, `-vsb`, `-w`, `-out` to change the sweep) |
| `bin/habsize size ota -spec specs/readout.tcl -check` | sizes the OTA, writes the channel and readout into `build/design/` and prints the OTA's estimates beside the loop bench at six cases (the three sign-off corners, ff at 85 C and 1.08 V, ff and fs at 85 C and 1.32 V) |
| `bin/habsize bench loop`, `bin/habsize bench psrr` and `bin/habsize bench noise` | command benches that sign-off runs on the readout: the loop gain by Tian's probe at each channel's input, cut inside the netlist; the supply rejection after the CDS transfer; and the output noise after CDS, .noise on the static phase to 100 GHz with the clamp's kT/C, with the OTA's 1/f corner. They read `SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and `SIGNOFF_DIR` |
| `bin/habsize budget readout -method inject -corner tt` | the injection noise budget (`doc/noise.md`): a 1 pA current across each device in turn, each device's noise from a one-device .noise at its own operating point, the output noise by device group after CDS in both the exact and the memo's band-limited form, against .noise of the same case; `make -j3 budget` runs it at the three sign-off corners |
| `make noise-levers` | the noise bench at tt on edited copies of the schematic, one design lever at a time, outside CI (`doc/noise.md`) |
| `make startup-grid` | the bias start-up of both cells at 18 cases and three supply shapes, outside CI; writes its table into `doc/readout.md` |
| `make -j4 settle-patterns` | the settle bench with both patterns at ss_hot and at ff, 85 C, 1.08 V, with the bias as built and with the bias before review B1, outside CI |
| `make sequencer`, `make sequencer-test` | builds the Verilator model of the sequencer for d_cosim into `build/sequencer/`; runs its Icarus testbench |
| `signoff sim signoff/readout.toml order --schematic` | the clamp-order study, which no row judges, so `signoff run` leaves it out; `loop_ota`, the OTA cell's own loop, likewise |
| `bin/habsize check dummies -netlist build/extracted/readout.spice -cell readout` (`make dummy-check`) | checks that every reset and clamp switch of each channel has its half-size dummy across the capacitor-side node, gated by the opposite phase; takes a schematic too |
| `bin/habsize parasitics -netlist build/extracted/readout.spice -cell readout` | the wiring capacitance on x, on each output, across Cf, on vcn and pbias, split into MIM plate edges and routing, against the gain budget's allowances |
| `make redraw` | draws every cell again from the sizes in `build/design`, whatever the file times say; the faults' builds use it |
| `klayout -zz -r layout/guard_ring.py -rd gds=build/gds/readout.gds -rd cell=readout` | checks that closed, contacted N-well and substrate rings enclose each input pair, each channel's in its own rings (cells readout_ota, readout_channel and readout) |

The tests include the tables against single ngspice operating points, the sizing's estimates against the loop bench, the guard-ring check on small layouts and on the three drawn cells, the switch-dummy check and the parasitics report on small netlists and on the extracted readout, the bias start-up of the OTA and the readout from a supply ramp and a step, the VDS - VDSAT headroom of every device group at six corner cases, its input-referred noise against a hand value, the noise bench's output noise against a hand value and against the injection budget, the budget against .noise point by point, the memo's CDS arithmetic, the loop bench at ff, 85 C, 1.08 V and at ff and fs, 85 C, 1.32 V with typical capacitors and resistors, which sign-off does not run, every bench's refusal to measure when the bias lines are off their diode copies, the sequencer's testbench and its edges in ngspice through d_cosim, the netlist cut of the command benches, and every bench's measurement on an ideal readout whose answers were worked out by hand. A whole run gives each test file a process of its own, as many at once as `nproc` allows. A test that fails on the design as it stands is listed with its reason in `tests/misses`. It still runs, it is reported as a listed miss, and it does not count as a failure; a listed test that passes counts as one, so that the list stays true.

`bash .ci/run` is what CI runs. It installs the Debian packages it needs when they are missing (make, tcl, tcllib, rsync, patch), checks that ngspice, KLayout, Magic, Verilator, Icarus Verilog and signoff are on the PATH, runs `make test` and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` tool on the PATH. `signoff run signoff/readout.toml` judges the layouts (the kit's DRC, LVS and extraction) and simulates every row of the specification on the extracted netlists at the corners tt, ss_hot and ff_cold. The row `phase_margin_crossings` runs the loop bench at two more corners, ss_hot_bcs (ss, 85 C, 1.08 V) and ff_hot_low_bcs (ff, 85 C, 1.08 V), both with bcs capacitors and resistors. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of what is not built or not met yet, and it is printed by CI.

Sign-off also holds the committed sizes, netlists and bench parameters equal to the ones the build writes, and plants the faults of `tests/faults` in a copy of the project: the Miller capacitor cut to a quarter must fail the phase-margin row, the feedback capacitor shrunk by 3 % the charge-gain row, one channel's clamp dummy removed our own switch-dummy check on the extracted readout, and a clamp released before the reset ends the sequencer's testbench. The phase-margin row is judged on the readout's own loop (`bin/habsize bench loop`); the OTA cell's loop deck is kept as a cell figure. MNB3's gate moved to vdd, the review's random draw, makes the loop bench refuse to measure, which sign-off counts as no catch, so `tests/cut.test` holds that patch.

The readout's rows run on its extraction with capacitance only, while the OTA and the channel are extracted with R and C. With R as well, the 30 mismatch samples alone would take longer than CI has on two cores; `doc/extraction.md` gives the figures of both extractions side by side.

`signoff/readout.limits.toml` is the locked specification and must stay an exact copy of the locked file.

## Layout of the repository

| Folder | Contents |
|---|---|
| bin, lib/habsize | the tool |
| specs | sizing specifications |
| design | the netlists, sizes and bench parameters that `habsize size` writes; `design/sweeps` holds the gm/ID sweep of the first cut |
| rtl | the phase sequencer and its Icarus testbench (`rtl/tb`) |
| layout | the KLayout script of the cells, its drawing helpers and the guard-ring check |
| bench | ngspice decks |
| signoff | configuration, locked limits, pending list |
| doc | design review and reports |
| tests | tcltest files; `cases/` holds our own inputs, `fixtures/` files from elsewhere, `faults/` the planted faults; `misses` lists the tests that fail on the design |

