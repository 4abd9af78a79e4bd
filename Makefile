# torrent-bridge build and benches
CONFIG := signoff/torrent_bridge.toml
BENCH ?= efficiency
CORNER ?= tt
VBAT ?=
TEMP ?=
VENV := build/venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/installed

AT := $(if $(VBAT),--at vbat=$(VBAT)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all ctrl sim venv test bench signoff pending crossings centre-samples budget core ota-layout ota-png model logic-bench thd-long datasheet reset-test logic-flow clean

all: ctrl sim venv

# Python for the measurements and tests
venv: $(STAMP)

$(STAMP): requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# logic
ctrl: build/ctrl/ctrl.spice

build/ctrl/ctrl.json: rtl/ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p build/ctrl
	CTRL_OUT=build/ctrl yosys -q -c scripts/synth_ctrl.tcl -l build/ctrl/yosys.log

# The kit's cell netlists carry no junctions or wiring, so we simulate the cells as extracted.
build/ctrl/ctrl.spice: build/ctrl/ctrl.json scripts/extract_cells.tcl scripts/netlist_spice.py $(STAMP)
	rm -rf build/ctrl/cells && mkdir -p build/ctrl/cells
	cd build/ctrl/cells && CELLS="$$(../../../$(PYTHON) ../../../scripts/netlist_spice.py ../ctrl.json x --list-cells)" \
		magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../../scripts/extract_cells.tcl \
		> ../magic.log 2>&1 </dev/null
	$(PYTHON) scripts/netlist_spice.py build/ctrl/ctrl.json $@ --cells build/ctrl/cells

# ctrl from power-up in Icarus, and ctrl through the stock OpenROAD flow
reset-test:
	scripts/reset_test.sh

logic-flow:
	scripts/logic_flow/run.sh

# simulator
# The benches run on the ngspice of Debian's package. The build in /usr/local/bin is configured with
# --enable-predictor, and with it ngspice solved ctrl's flops into their other state after hand-over
# (doc/failures.md, The simulator build). The simulator is made only from a build without it.
# build/sim/ngspice runs that build with jemalloc (Debian's libjemalloc2) as its memory allocator:
# the kit gives every transistor a model of its own, and with jemalloc each channel run took about
# a quarter less CPU time eight side by side, with results equal to the bit (doc/failures.md, The
# allocator, the records and the mute). The script adds jemalloc to any LD_PRELOAD it is given, such as the one
# of stdbuf, through which signoff starts ngspice.
NGSPICE ?= /usr/bin/ngspice
JEMALLOC ?= /usr/lib/x86_64-linux-gnu/libjemalloc.so.2
SIM := build/sim

sim: $(SIM)/ngspice

$(SIM)/ngspice: Makefile
	mkdir -p $(SIM)
	test -f $(JEMALLOC)
	printf '#!/bin/sh\n# written by make sim: Debian'"'"'s ngspice with jemalloc as its allocator (see the Makefile)\nLD_PRELOAD="$(JEMALLOC)$${LD_PRELOAD:+:$$LD_PRELOAD}" exec $(NGSPICE) "$$@"\n' > $@.tmp
	chmod +x $@.tmp
	printf '* simulator build\nv1 1 0 1\nr1 1 0 1k\n.control\nop\nversion -f\n.endc\n.end\n' > $(SIM)/version.sp
	$@.tmp -b $(SIM)/version.sp > $(SIM)/version.log 2>&1
	grep -q '^\*\* ngspice-' $(SIM)/version.log
	! grep -q 'enable-predictor' $(SIM)/version.log
	LD_DEBUG=libs $@.tmp -b $(SIM)/version.sp 2>&1 | grep -q 'calling init: $(JEMALLOC)'
	mv $@.tmp $@

# measurement tests
test: $(STAMP)
	$(PYTHON) -m pytest -q tests

# one bench at one corner; every block is a schematic until it is drawn
bench: ctrl ota-layout sim
	PATH="$(CURDIR)/$(SIM):$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(AT)
	@echo "source: extracted layout of ota (capacitance only, parallel fingers merged), schematics of bias, trigen, loopnet, cmp, predrv and hbridge, and ctrl from the kit's extracted cells"

signoff: ctrl ota-layout sim
	PATH="$(CURDIR)/$(SIM):$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $(CONFIG)

pending:
	@cat signoff/pending

# block benches at the crossings that the locked corners miss, outside CI; writes doc/crossings.md
crossings: ctrl ota-layout sim $(STAMP)
	PATH="$(CURDIR)/$(SIM):$(CURDIR)/$(VENV)/bin:$$PATH" $(PYTHON) -m torrentmeas.crossings

# Power bench at ss and 2.7 V on two mismatch samples, outside CI. signoff draws sample k of seed S
# with seed S * 10000 + k, and the default seed of 3 holds the two draws whose triangle mean lay
# furthest from VREF among seeds 1 to 10 (doc/crossings.md).
CENTRE_SEED ?= 3

centre-samples: ctrl ota-layout sim $(STAMP)
	PATH="$(CURDIR)/$(SIM):$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim scripts/centre_samples.toml power_sample --corner ss --seed $(CENTRE_SEED) -j 1 --out build/centre_samples

# integrator OTA layout, then its own sign-off on the extracted netlist
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

ota-layout: build/ota/ota.gds build/ota/ota_extracted.spice

build/ota/ota.gds: scripts/ota_layout.tcl
	rm -rf build/ota && mkdir -p build/ota
	$(MAGIC) scripts/ota_layout.tcl > build/ota.log 2>&1 </dev/null
	test -s $@

# Magic gives each finger its own device. The simulations take the fingers merged into one device
# with nf, which costs each channel run about a tenth less.
build/ota/ota_extracted.spice: build/ota/ota.gds scripts/ota_extract.tcl scripts/merge_fingers.py spice/ota.spice
	rm -rf build/ota/extract && mkdir -p build/ota/extract
	cd build/ota/extract && OTA_GDS=../ota.gds $(MAGIC) ../../../scripts/ota_extract.tcl > ../extract.log 2>&1 </dev/null
	/usr/bin/python3 scripts/merge_fingers.py build/ota/extract/ota_flat.spice spice/ota.spice $@

core: ota-layout sim $(STAMP)
	PATH="$(CURDIR)/$(SIM):$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/ota.toml

# picture of the layout for the documents
ota-png: build/ota/ota.gds scripts/ota_png.py
	klayout -zz -r scripts/ota_png.py

# real-number model of the channel around rtl/ctrl.sv, with the kit's own model of the clock gate
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
MODEL_SOURCES := model/model_pkg.sv model/channel.sv rtl/ctrl.sv
MODEL_DEPENDS := $(MODEL_SOURCES) $(wildcard model/*.svh)
VERILATOR_FLAGS := --binary --timing --unroll-count 1 -j 2 --timescale-override 1fs/1fs -O3 -Wno-fatal -Wno-lint -Wno-style \
	-DFUNCTIONAL -DUNIT_DELAY= -Imodel --x-assign 0 --x-initial 0 \
	-CFLAGS -O2 $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

model: build/model/Vmodel_top

build/model/Vmodel_top: $(MODEL_DEPENDS) model/model_top.sv
	mkdir -p build/model
	verilator $(VERILATOR_FLAGS) --Mdir build/model/obj --top-module model_top -o ../Vmodel_top \
		$(MODEL_SOURCES) model/model_top.sv > build/model.log 2>&1 || { cat build/model.log; exit 1; }
	test -x $@

# self-checking bench of ctrl in the channel model, on the typical parameters
# the venv is made only when missing, since a planted fault's copy has newer sources than its build
logic-bench: build/logic_bench/Vlogic_bench $(if $(wildcard $(STAMP)),,$(STAMP))
	$(PYTHON) -m torrentmeas.model --params tests/cases/model/typical.json --case logic \
		--write-input build/logic_bench/input.txt
	build/logic_bench/Vlogic_bench +params=build/logic_bench/input.txt

build/logic_bench/Vlogic_bench: $(MODEL_DEPENDS) verif/logic_bench.sv
	mkdir -p build/logic_bench
	verilator $(VERILATOR_FLAGS) --Mdir build/logic_bench/obj --top-module logic_bench -o ../Vlogic_bench \
		$(MODEL_SOURCES) verif/logic_bench.sv > build/logic_bench.log 2>&1 || { cat build/logic_bench.log; exit 1; }

# Records outside CI. Each takes the model bench at tt from signoff sim, with its parameters from this
# corner's block simulations; budget and datasheet also read a whole sign-off run's figures.
RUN_PATH := PATH="$(CURDIR)/$(SIM):$(CURDIR)/$(VENV)/bin:$$PATH"
SIGNOFF_VALUES ?= build/signoff/torrent_bridge/spec/values.csv
SIGNOFF_RUN ?= the last signoff run of signoff/torrent_bridge.toml in build/signoff (commit $(shell git rev-parse --short HEAD))

thd-long: model ctrl ota-layout sim $(STAMP)
	$(RUN_PATH) signoff sim $(CONFIG) model --corner tt --samples 0 --out build/long/model
	$(RUN_PATH) signoff sim scripts/long.toml noise --corner tt --out build/long/noise
	$(PYTHON) -m torrentmeas.long --params $$(ls build/long/model/spec/model/*/params.json) \
		--params-run "signoff sim of the model bench at tt" \
		--noise build/long/noise/spec/noise/tt/noise_total.raw --noise-run "signoff sim of the noise bench at tt"

budget: model ctrl ota-layout sim $(STAMP)
	$(RUN_PATH) signoff sim $(CONFIG) model --corner tt --out build/budget/model
	$(RUN_PATH) signoff sim scripts/long.toml noise --corner tt --out build/budget/noise
	$(PYTHON) -m torrentmeas.budget --model-runs build/budget/model/spec/model \
		--noise build/budget/noise/spec/noise/tt/noise_total.raw --values $(SIGNOFF_VALUES) --values-run "$(SIGNOFF_RUN)"

# The start-up plot takes the start-up run at tt of that sign-off run when it kept its raw file,
# else a signoff sim of its own.
STARTUP_RAW ?= $(dir $(SIGNOFF_VALUES))startup/tt/channel.raw

datasheet: thd-long
	if [ -f $(STARTUP_RAW) ]; then \
		$(PYTHON) -m torrentmeas.datasheet --values $(SIGNOFF_VALUES) --run "$(SIGNOFF_RUN)" --params $$(ls build/long/model/spec/model/*/params.json) \
			--startup $(STARTUP_RAW) --startup-run "the start-up run at tt of $(SIGNOFF_RUN)"; \
	else \
		$(RUN_PATH) signoff sim $(CONFIG) startup --corner tt --out build/datasheet/startup && \
		$(PYTHON) -m torrentmeas.datasheet --values $(SIGNOFF_VALUES) --run "$(SIGNOFF_RUN)" --params $$(ls build/long/model/spec/model/*/params.json) \
			--startup build/datasheet/startup/spec/startup/tt/channel.raw --startup-run "signoff sim of the start-up bench at tt"; \
	fi

clean:
	rm -rf build
