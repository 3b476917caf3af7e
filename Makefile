# habsize: build the readout from source and sign it off

KIT ?= ihp-sg13g2
PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
TCLSH ?= tclsh

CELLS = readout_ota readout_channel readout
SPEC = specs/readout.tcl
SIZES = build/design/readout_ota.sizes.json
DESIGN = $(SIZES) build/design/readout_ota.spice build/design/readout_channel.sizes.json \
	build/design/readout_channel.spice build/design/readout.spice build/design/readout_bench.spice \
	build/design/readout_ota.estimates

# Device tables at the five corner cases that the sizing reads, at the
# lengths the spec uses and the source-bulk voltages of the cascodes and
# the pair; the tt table at 0 V is written last
LENGTHS = 0.13 0.5 0.7 1 1.2 2 3
BODY_BIASES = 0.3 0.6 0.9 0
DEVICES = sg13_lv_nmos sg13_lv_pmos
TABLES = $(DEVICES:%=build/charac/%_tt_27.csv)

.PHONY: all build tables netlists gds extracted dummy-check signoff test unit clean

all: signoff

build: netlists gds sequencer extracted

tables: $(TABLES)

build/charac/%_tt_27.csv: bin/habsize lib/habsize/charac.tcl lib/habsize/spice.tcl
	for vsb in $(BODY_BIASES); do \
		bin/habsize charac -kit $(KIT) -dev $* -L "$(LENGTHS)" -vsb $$vsb -corners "ss ff fs" -temps "-40 85" -out build/charac \
		&& bin/habsize charac -kit $(KIT) -dev $* -L "$(LENGTHS)" -vsb $$vsb -corners tt -out build/charac || exit 1; \
	done

netlists: $(DESIGN)

# the sizing, with the loop bench beside its estimates
$(DESIGN) &: $(SPEC) $(TABLES) bin/habsize $(wildcard lib/habsize/*.tcl) bench/loop.sp
	@mkdir -p build/design
	bin/habsize size ota -spec $(SPEC) -tables build/charac -out build/design -check > build/design/size.txt \
		|| { cat build/design/size.txt; exit 1; }
	@cat build/design/size.txt

gds: $(CELLS:%=build/gds/%.gds)

# The channel and the readout hold the OTA, so they read its sizes too
CHANNEL_SIZES = build/design/readout_channel.sizes.json
CELL_SIZES_readout_ota = $(SIZES)
CELL_SIZES_readout_channel = $(SIZES),$(CHANNEL_SIZES)
CELL_SIZES_readout = $(SIZES),$(CHANNEL_SIZES)

# The kit's PCell library writes its preprocessed modules under fixed names
# in the temporary folder, and sign-off builds its fault copies side by
# side, so each copy draws with a temporary folder of its own
KLAYOUT_TMP = $(CURDIR)/build/klayout-tmp
DRAW = mkdir -p $(KLAYOUT_TMP) && TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(PDK_ROOT)/$(KIT)/libs.tech/klayout \
	$(KLAYOUT) -zz -r layout/readout.py -rd kit=$(KIT)

build/gds/%.gds: $(wildcard layout/*.py) $(SIZES) $(CHANNEL_SIZES)
	@mkdir -p build/gds
	$(DRAW) -rd sizes=$(CELL_SIZES_$*) -rd cell=$* -rd out=$@

# The readout as sign-off extracts it, for our own checks on the drawn
# netlist
extracted: build/extracted/readout.spice

build/extracted/readout.spice: build/gds/readout.gds design/readout.spice design/readout_channel.spice signoff/readout.toml
	signoff extract signoff/readout.toml readout

# Switch dummies of both channels on the extracted readout
dummy-check: build/extracted/readout.spice
	bin/habsize check dummies -netlist build/extracted/readout.spice -cell readout

# Every cell drawn again from the sizes in build/design as they stand, for
# a fault's copy, where file times can't be trusted
.PHONY: redraw

redraw:
	@mkdir -p build/gds
	$(foreach cell,$(CELLS),$(DRAW) -rd sizes=$(CELL_SIZES_$(cell)) -rd cell=$(cell) -rd out=build/gds/$(cell).gds && ) true

signoff: build
	signoff run signoff/readout.toml -v

# unit tests, then the whole sign-off; the runner prints the closing count
test: build
	$(TCLSH) tests/all.tcl

unit:
	$(TCLSH) tests/all.tcl -nosignoff

# Bias start-up of both cells at 18 cases and three supply shapes, four
# ngspice runs at a time. The table goes into the Start-up section of
# doc/readout.md
.PHONY: startup-grid

startup-grid:
	$(TCLSH) tests/startup_grid.tcl -jobs 4 -doc doc/readout.md

# Settle bench with both patterns on the schematic, with the bias as built
# and with MPB2 on pbias as before review B1, at ss_hot and at ff, 85 C,
# 1.08 V; make -j4 runs the four cases side by side
PATTERN_CASES = new_ss_hot new_ff_hot old_ss_hot old_ff_hot
.PHONY: settle-patterns

settle-patterns: $(PATTERN_CASES:%=build/settle_patterns/%.txt)
	@cat $^

build/settle_patterns/%.txt: bench/settle.sp design/readout.spice design/readout_channel.spice tests/settle_patterns.tcl sequencer
	@mkdir -p build/settle_patterns
	case=$*; $(TCLSH) tests/settle_patterns.tcl $${case%%_*} $${case#*_} build/settle_patterns/$* > $@.tmp && mv $@.tmp $@

clean:
	rm -rf build

# Injection noise budget of the schematic readout (doc/noise.md) at the
# three sign-off corners, one ngspice run each; make -j3 runs them side by
# side, about 100 s each
BUDGET_CORNERS = tt ss_hot ff_cold
.PHONY: budget

budget: $(BUDGET_CORNERS:%=build/budget/%/budget.txt)

build/budget/%/budget.txt: design/readout.spice design/readout_channel.spice design/readout_bench.spice \
		bin/habsize lib/habsize/budget.tcl lib/habsize/noise.tcl lib/habsize/benches.tcl
	bin/habsize budget readout -method inject -corner $* -out build/budget/$* > /dev/null

# The noise bench at tt on edited copies of the schematic, one lever at a
# time, three runs side by side; the table goes into doc/noise.md
.PHONY: noise-levers

noise-levers:
	$(TCLSH) tests/noise_levers.tcl

# Phase sequencer: the Verilator library that d_cosim loads, and the
# stand-alone testbench under Icarus. Both can be pointed at a copy of the
# source and another output folder.
SEQUENCER_SRC ?= rtl/phase_sequencer.v
SEQUENCER_TB ?= rtl/tb/phase_sequencer_tb.v
SEQUENCER_OUT ?= build/sequencer
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
SEQUENCER_LIB = $(SEQUENCER_OUT)/$(basename $(notdir $(SEQUENCER_SRC))).so

.PHONY: sequencer sequencer-test

sequencer: $(SEQUENCER_LIB)

# vlnggen ends with status 0 even when Verilator fails, so the old library
# is removed first and the new one must exist afterwards
$(SEQUENCER_LIB): $(SEQUENCER_SRC)
	verilator --lint-only -Wall $<
	@mkdir -p $(SEQUENCER_OUT)
	rm -f $@
	cd $(SEQUENCER_OUT) && ngspice -- $(VLNGGEN) $(abspath $<) < /dev/null
	test -f $@

sequencer-test:
	@mkdir -p $(SEQUENCER_OUT)
	iverilog -Wall -o $(SEQUENCER_OUT)/phase_sequencer_tb.vvp $(SEQUENCER_TB) $(SEQUENCER_SRC)
	vvp -n $(SEQUENCER_OUT)/phase_sequencer_tb.vvp > $(SEQUENCER_OUT)/phase_sequencer_tb.log; \
		status=$$?; cat $(SEQUENCER_OUT)/phase_sequencer_tb.log; \
		test $$status -eq 0 && grep -qx PASS $(SEQUENCER_OUT)/phase_sequencer_tb.log
