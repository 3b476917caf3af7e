# habsize

habsize is a Tcl sizing tool for analog blocks on the IHP SG13G2 kit. It runs ngspice 45 on the kit's models and writes netlists and sizes that the layout script reads. We prove it on a two-channel charge-integrating readout at 1.2 V: each channel is a two-stage OTA with a MIM feedback capacitor and a reset switch, followed by a coupling capacitor, a clamp and a correlated double sampler. The readout is sized, drawn with the kit's PCells, extracted and signed off from this repository.

The first cell is the OTA, `readout_ota`, a two-stage Miller amplifier with a folded-cascode first stage and a PMOS input pair. Its sizes live in `design/readout_ota.sizes.json`, from which `bin/habsize netlist ota` writes `design/readout_ota.spice` and `layout/readout.py` draws the layout with the helpers in `layout/draw.py`. The loop bench `bench/loop.sp` measures its loop gain by Tian's probe in the channel's amplify phase, at four output levels, and in its reset phase. `doc/sizing.md` gives the sizes and the figures. The channel, the two-channel readout, the phase sequencer and the other benches follow in later issues.

## Commands

On a machine of the project's kind (Debian 13 with ngspice 45, KLayout, Tcl 8.6 with tcllib and the IHP kit under `$PDK_ROOT`, default `/opt/pdk`):

| Command | What it does |
|---|---|
| `make` | builds the netlist and layout of the readout from source under `build/` and signs it off |
| `make test` | builds the same, runs the tests in `tests/` and the whole sign-off, and ends with a line `N passed, N failed` |

The tests include the OTA's bias start-up from a supply ramp, the VDS - VDSAT headroom of every device group at four corner cases, its input-referred noise against a hand value, and the loop bench at ff, 85 C, 1.08 V, which sign-off does not run. A test that fails on the design as it stands is listed with its reason in `tests/misses`. It still runs, it is reported as a listed miss, and it does not count as a failure; a listed test that passes counts as one, so that the list stays true.

`bash .ci/run` is what CI runs. It installs the Debian packages it needs when they are missing (make, tcl, tcllib, rsync, patch), runs `make test` and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` tool on the PATH. `signoff run signoff/readout.toml` judges the layouts (the kit's DRC, LVS and extraction) and simulates every row of the specification on the extracted netlists at the corners tt, ss_hot and ff_cold. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of what is not built or not met yet, and it is printed by CI.

`signoff/readout.limits.toml` is the locked specification and must stay an exact copy of the locked file.

## Layout of the repository

| Folder | Contents |
|---|---|
| bin, lib/habsize | the tool |
| design | SPICE netlists and the sizes file; `design/sweeps` holds the gm/ID sweep of the first cut |
| layout | the KLayout script of the cells and its drawing helpers |
| bench | ngspice decks |
| signoff | configuration, locked limits, pending list |
| doc | design review and reports |
| tests | tcltest files; `cases/` holds our own inputs, `fixtures/` files from elsewhere; `misses` lists the tests that fail on the design |

