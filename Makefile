SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all build netlist rtl test unit signoff blocks clean

all: build
	signoff sim signoff/kavga.toml calibration --corner tt | grep -E 'settled_code|gain_error_db|row cal_error'

build: netlist rtl

netlist: $(NETLISTS)

rtl: build/rtl/kavga_cosim.vvp

build/rtl/kavga_cosim.vvp: rtl/kavga_cosim.sv rtl/kavga_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s kavga_cosim $^

# xschem comments out the top cell's .subckt lines, and decks include leaves by hand
build/%.spice: xschem/%.sch | build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' -o build -N $*.spice.raw $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/$*.spice.raw > $@
	rm -f build/$*.spice.raw

build/home/.xschem:
	mkdir -p $@

unit:
	python3 -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

test: build unit signoff

BLOCKS := att:block_att att:block_att_cells amp:block_amp sense:block_cmp

blocks: build
	@for item in $(BLOCKS); do \
	  config=$${item%%:*}; bench=$${item#*:}; \
	  signoff sim benches/$$config.toml $$bench --corner $(or $(CORNER),tt) --out build/signoff/$$bench || exit 1; \
	done

clean:
	rm -rf build
