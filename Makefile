# habsize: build the readout from source and sign it off

KIT ?= ihp-sg13g2
PDK_ROOT ?= /opt/pdk
KLAYOUT ?= klayout
TCLSH ?= tclsh

CELLS = readout_ota
SIZES = design/readout_ota.sizes.json

.PHONY: all build netlists gds signoff test unit clean

all: signoff

build: netlists gds

netlists: build/design/readout_ota.spice

build/design/readout_ota.spice: $(SIZES) bin/habsize $(wildcard lib/habsize/*.tcl)
	bin/habsize netlist ota -kit $(KIT) -sizes $(SIZES) -out $@

gds: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: $(wildcard layout/*.py) $(SIZES)
	@mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/$(KIT)/libs.tech/klayout $(KLAYOUT) -zz -r layout/readout.py \
		-rd kit=$(KIT) -rd sizes=$(SIZES) -rd cell=$* -rd out=$@

signoff: build
	signoff run signoff/readout.toml -v

# unit tests, then the whole sign-off; the runner prints the closing count
test: build
	$(TCLSH) tests/all.tcl

unit:
	$(TCLSH) tests/all.tcl -nosignoff

clean:
	rm -rf build
