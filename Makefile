# torrent-bridge build and benches
CONFIG := signoff/torrent_bridge.toml
BENCH ?= efficiency
CORNER ?= tt
VBAT ?=
TEMP ?=
PYTHON ?= python3

AT := $(if $(VBAT),--at vbat=$(VBAT)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all ctrl test bench signoff pending budget core model thd-long datasheet clean

all: ctrl

# logic
ctrl: build/ctrl/ctrl.spice

build/ctrl/ctrl.spice: rtl/ctrl.sv scripts/synth_ctrl.tcl scripts/netlist_spice.py
	mkdir -p build/ctrl
	CTRL_OUT=build/ctrl yosys -q -c scripts/synth_ctrl.tcl -l build/ctrl/yosys.log
	$(PYTHON) scripts/netlist_spice.py build/ctrl/ctrl.json $@

# measurement tests
test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner; every block is a schematic until it is drawn
bench: ctrl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(AT)
	@echo "source: schematic (transistor netlists of every block, no drawn layout yet)"

signoff: ctrl
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# not built yet, each listed in signoff/pending
budget core model thd-long datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
