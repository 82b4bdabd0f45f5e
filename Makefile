SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all build netlist rtl flow test unit signoff blocks powerup picture records plots sweep clean

all: build
	signoff sim signoff/kavga.toml calibration --corner tt | grep -E 'settled_code|gain_error_db|row cal_error'

build: netlist rtl layout

netlist: $(NETLISTS) build/vga_core.spice

rtl: build/rtl/kavga_cosim.vvp

build/rtl/kavga_cosim.vvp: rtl/kavga_cosim.sv rtl/kavga_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s kavga_cosim $^

# the controller through ORFS, timed at the slow and fast libraries
flow:
	@bash flow/run.sh

# xschem comments out the top cell's .subckt lines, and decks include leaves by hand
build/%.spice: xschem/%.sch | build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' -o build -N $*.spice.raw $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/$*.spice.raw > $@
	rm -f build/$*.spice.raw

# the drawn core's schematic for lvs and extraction, its leaves and levels in one file
CORE_LEAVES := att_8 att_4 att_2 att_1 att_p5 amp_pair

build/vga_core.spice: spice/vga_core.spice spice/att5.spice $(CORE_LEAVES:%=build/%.spice)
	{ for leaf in $(CORE_LEAVES); do cat build/$$leaf.spice; done; \
	  sed '/^\.include/d' spice/att5.spice; sed '/^\.include/d' spice/vga_core.spice; } > $@

build/home/.xschem:
	mkdir -p $@

# the drawn core: npn13G2 cells from the kit's PCell, Magic's drawing, then the resistor marks
.PHONY: layout
layout: build/layout/vga_core.gds

GDS_STEPS := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/gds_steps.py

build/layout/vga_core.gds: layout/vga_core.tcl layout/gds_steps.py
	mkdir -p build/layout
	rm -f build/layout/vga_core_magic.gds
	$(GDS_STEPS) -rd step=npn -rd target=build/layout/npn.gds
	cd build/layout && magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/vga_core.tcl < /dev/null
	$(GDS_STEPS) -rd step=marks -rd source=build/layout/vga_core_magic.gds -rd target=$@

# the committed layout picture, doc/vga_core_layout.png
picture: build/layout/vga_core.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py \
	  -rd gds=$< -rd png=doc/vga_core_layout.png

unit:
	python3 -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

test: build unit signoff

# long records on the model, with parameters from the model bench at one corner
CORNER ?= tt
RECORDS := build/records/$(CORNER)
MODEL_SOURCES := model/records.sv model/kavga_model.sv rtl/kavga_ctrl.sv

records: build
	rm -rf $(RECORDS)
	mkdir -p $(RECORDS)
	signoff sim benches/model.toml model --corner $(CORNER) --out $(RECORDS)/run | tee $(RECORDS).figures
	iverilog -g2012 -o $(RECORDS)/records.vvp \
	  -Precords.PARAMS='"$(CURDIR)/$(RECORDS)/run/spec/model/$(CORNER)/kavga_params.txt"' $(MODEL_SOURCES)
	vvp -n $(RECORDS)/records.vvp > $(RECORDS)/records.txt
	grep -E '^(calibration|level|band) ' $(RECORDS)/records.txt

# the datasheet's plots, from a whole run's spec folder (SPEC) and its name (RUN)
plots:
	python3 -m doc.plots --spec $(SPEC) --run "$(RUN)" --settled $(SETTLED) \
	  --records build/records/tt/records.txt --parameters build/records/tt/run/spec/model/tt/kavga_params.txt \
	  --records-run "$(RECORDS_RUN)"

BLOCKS := att:block_att att:block_att_cells amp:block_amp sense:block_cmp sense:block_det sense:block_det_mu

blocks: build
	@for item in $(BLOCKS); do \
	  config=$${item%%:*}; bench=$${item#*:}; \
	  signoff sim benches/$$config.toml $$bench --corner $(or $(CORNER),tt) --out build/signoff/$$bench || exit 1; \
	done

# supply ramp through reset release and a coarse calibration, then the converged calibration
powerup: build
	@for corner in tt ss_cold; do \
	  signoff sim benches/powerup.toml powerup --corner $$corner --out build/signoff/powerup_$$corner || exit 1; \
	  signoff sim signoff/kavga.toml calibration --corner $$corner --out build/signoff/calibration_$$corner || exit 1; \
	done

# balance and sparam at every combination of the kit's corners, the table and its worst corners
JOBS ?= $(shell nproc)
SWEEP := build/sweep

sweep: build
	rm -rf $(SWEEP)/run
	python3 -m meas.sweep config $(SWEEP)/sweep.toml
	signoff sim $(SWEEP)/sweep.toml balance sparam -j $(JOBS) --out $(SWEEP)/run > $(SWEEP)/sim.log \
	  || echo "sweep: some corners miss a row, see the table"
	python3 -m meas.sweep table $(SWEEP)/run | tee $(SWEEP)/table.md

clean:
	rm -rf build
