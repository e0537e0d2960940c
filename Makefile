SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := tia vdba cap_array bias dac
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3

.PHONY: all netlists test pytest signoff channel pending clean vdba1_mismatch trim_yield crossings

all: netlists

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem, and CI runs with an empty HOME
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< >build/netlist/$*.log 2>&1 \
	  || { cat build/netlist/$*.log; exit 1; }
	@grep -qi '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

pytest:
	$(PYTHON) -m pytest -q tests

# the main job: the channel bench at typical, printing its figures
channel: netlists
	signoff sim signoff/tolvane.toml channel --corner tt

signoff: netlists
	signoff run signoff/tolvane.toml

pending:
	@echo "signoff/pending:"; cat signoff/pending

# the tests of the README: Python tests, then the whole sign-off, then what stands open
test: netlists
	$(PYTHON) -m pytest -q tests
	signoff run signoff/tolvane.toml; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# records outside CI: each prints its figures and keeps its log in build/studies
build/studies:
	@mkdir -p $@

vdba1_mismatch: netlists | build/studies
	set -o pipefail; { status=0; for corner in tt ff; do \
	  signoff sim studies/vdba1_mismatch.toml vdba1_offset --corner $$corner --samples 30 || status=1; \
	done; exit $$status; } 2>&1 | tee build/studies/$@.log

trim_yield: netlists | build/studies
	set -o pipefail; { status=0; for corner in tt ss ff; do \
	  signoff sim signoff/tolvane.toml trim --corner $$corner --samples 20 --at temp=27 || status=1; \
	done; exit $$status; } 2>&1 | tee build/studies/$@.log

CROSSING_BENCHES := vdba1_offset startup tia_loop channel dc vce
CROSSING_CORNERS := ss_3v6 ff_3v0 ss_bcs ff_wcs

crossings: netlists | build/studies
	set -o pipefail; { status=0; for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim studies/crossings.toml $$bench --corner $$corner || status=1; \
	  done; \
	done; exit $$status; } 2>&1 | tee build/studies/$@.log

clean:
	rm -rf build
