SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := tia vdba cap_array bias dac rangesel logref
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYER_PROPERTIES := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: all netlists model test pytest signoff channel pending clean layout layout-png blocks-png vdba1_mismatch trim_yield crossings budget budget_offset budget_split noise_density offset_record seeds model-records datasheet budget_cutoff budget_cutoff_corners budget_cutoff_samples large_signal log_blocks

all: netlists

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem, and CI runs with an empty HOME
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< >build/netlist/$*.log 2>&1 \
	  || { cat build/netlist/$*.log; exit 1; }
	@grep -qi '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

# the drawn blocks: each is layout/BLOCK.tcl, placing the kit PCells that layout/BLOCK.pcells lists
DRAWN := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))

layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/netlist/%.spice)
	for block in $(DRAWN); do signoff extract signoff/$$block.toml $$block || exit 1; done

# the kit's PCell library writes fixed files in the temporary folder when it loads: each block's
# PCells are written with a temporary folder of their own, one block at a time (flock)
.SECONDARY: $(DRAWN:%=build/layout/pcells_%.gds)
build/layout/pcells_%.gds: layout/%.pcells layout/pcells.py
	@mkdir -p build/layout/tmp_$*
	TMPDIR=$(CURDIR)/build/layout/tmp_$* flock build/layout/pcells.lock $(KLAYOUT_PYTHON) layout/pcells.py $< $@

# magic exits 0 after a Tcl error, so the GDS is removed first and checked after
build/layout/%.gds: layout/%.tcl layout/draw.tcl build/layout/pcells_%.gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< build/layout </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "$@: not written"; exit 1; }

# Magic extracts no isolbox, so the LVS netlist of vdba leaves it out (lvs_ignore)
build/netlist/lvs/vdba.spice: xschem/vdba.sch xschem/vdba.sym
	@mkdir -p build/netlist/lvs $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set lvs_ignore 1; set undo_type memory' -o build/netlist/lvs $< \
	  >build/netlist/lvs/vdba.log 2>&1 || { cat build/netlist/lvs/vdba.log; exit 1; }
	@grep -qi '^\.subckt vdba ' $@ || { echo "$@: no .subckt vdba"; exit 1; }

# the drawn core's schematic: the level and the leaf cells it holds
build/netlist/filter_core.spice: spice/filter_core.spice build/netlist/lvs/vdba.spice build/netlist/cap_array.spice
	cat $^ >$@

# a picture of each drawn block for the documents, framed to its shape, and the blocks in a row
# to one scale (blocks-png), in the datasheet's order
BLOCK_ROW := $(foreach block,tia filter_core bias dac,$(filter $(block),$(DRAWN))) $(filter-out tia filter_core bias dac,$(DRAWN))

layout-png: $(DRAWN:%=doc/%_layout.png) blocks-png

blocks-png: doc/blocks_layout.png

doc/%_layout.png: build/layout/%.gds studies/layout_png.py
	$(KLAYOUT_PYTHON) -m studies.layout_png $(LAYER_PROPERTIES) $@ $<

doc/blocks_layout.png: $(DRAWN:%=build/layout/%.gds) studies/layout_png.py
	$(KLAYOUT_PYTHON) -m studies.layout_png $(LAYER_PROPERTIES) $@ $(BLOCK_ROW:%=build/layout/%.gds)

# the channel's Verilog-A model; the bench that sets its parameters loads it from here
model: build/models/tolvane_channel.osdi

build/models/tolvane_channel.osdi: models/tolvane_channel.va
	@mkdir -p build/models
	openvaf -o $@ $<

# the datasheet's tables of rows and its response plot, from the last make test; SIGNOFF_RUN names
# that run, e.g. make datasheet SIGNOFF_RUN="make test on 694f6d1"
datasheet:
	@test -n "$(SIGNOFF_RUN)" || { echo "datasheet: name the run, SIGNOFF_RUN=\"make test on COMMIT\""; exit 1; }
	$(PYTHON) -m studies.datasheet_rows build/signoff doc/datasheet.md "$(SIGNOFF_RUN)"
	$(PYTHON) -m studies.response_plot build/signoff/tolvane/spec/trim doc/response.png "$(SIGNOFF_RUN)"

pytest:
	$(PYTHON) -m pytest -q tests

# the main job: the channel bench at typical, printing its figures; it simulates the drawn blocks'
# extractions, so it builds them first
channel: netlists layout
	signoff sim signoff/tolvane.toml channel --corner tt

# every configuration: each drawn block alone, then the channel
CONFIGS := $(DRAWN:%=signoff/%.toml) signoff/tolvane.toml

signoff: netlists layout model
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; test $$status = 0

pending:
	@echo "signoff/pending:"; cat signoff/pending

# the tests of the README: Python tests, then the whole sign-off of every configuration, then what
# stands open
test: netlists layout model
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; test $$status = 0

# a bench of CONFIG at several corners at once, each run in FOLDER/BENCH_CORNER with its log and the
# commit it ran on (FOLDER/tree_CORNER.txt); leaves status 1 when a run fails:
# $(call at_corners,CONFIG,BENCH,CORNERS,FOLDER)
define at_corners
status=0; pids=""; \
	  for corner in $(3); do \
	    { git rev-parse HEAD; git status --porcelain --untracked-files=no | awk '{print $$2}'; } \
	      >$(4)/tree_$$corner.txt; \
	    signoff sim $(1) $(2) --corner $$corner --out $(4)/$(2)_$$corner >$(4)/$(2)_$$corner.log 2>&1 & \
	    pids="$$pids $$!"; \
	  done; \
	  for pid in $$pids; do wait $$pid || status=1; done; \
	  for corner in $(3); do cat $(4)/$(2)_$$corner.log; done
endef

# records outside CI: each prints its figures and keeps its log in build/studies
build/studies:
	@mkdir -p $@

vdba1_mismatch: netlists | build/studies
	set -o pipefail; { status=0; for corner in tt ff; do \
	  signoff sim studies/vdba1_mismatch.toml vdba1_offset --corner $$corner --samples 30 || status=1; \
	done; exit $$status; } 2>&1 | tee build/studies/$@.log

trim_yield: netlists layout | build/studies
	set -o pipefail; { status=0; for corner in tt ss ff; do \
	  signoff sim studies/trim_yield.toml trim --corner $$corner --samples 20 --at temp=27 -j 4 || status=1; \
	done; exit $$status; } 2>&1 | tee build/studies/$@.log

# the log range's schematic blocks alone (studies/rangesel.toml, studies/logref.toml): rangesel's
# on-resistance, leakage and isolation and logref's currents and start-up at tt, ss and ff over
# temperature, and logref's ibg_gc / iptat_gc ratio over 30 fixed-seed mismatch samples at tt
log_blocks: netlists | build/studies
	set -o pipefail; { status=0; for corner in tt ss ff; do \
	  signoff sim studies/rangesel.toml rangesel_ron rangesel_leak rangesel_ac --corner $$corner \
	    --at temp=-40,27,105 -j 2 || status=1; \
	  signoff sim studies/logref.toml logref_currents --corner $$corner || status=1; \
	  signoff sim studies/logref.toml logref_startup --corner $$corner --at temp=-40,27,105 -j 2 || status=1; \
	done; \
	signoff sim studies/logref.toml logref_ratio --corner tt --samples 30 -j 2 || status=1; \
	exit $$status; } 2>&1 | tee build/studies/$@.log

CROSSING_BENCHES := vdba1_offset startup tia_loop channel dc vce
CROSSING_CORNERS := ss_3v6 ff_3v0 ss_bcs ff_wcs

crossings: netlists layout | build/studies
	set -o pipefail; { status=0; for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim studies/crossings.toml $$bench --corner $$corner || status=1; \
	  done; \
	done; exit $$status; } 2>&1 | tee build/studies/$@.log

# the filter's in-band large-signal limit (doc/studies.md): at tt and ss together
LARGE_SIGNAL_CORNERS := tt ss

large_signal: netlists layout | build/studies
	@mkdir -p build/studies/large_signal
	set -o pipefail; { $(call at_corners,studies/large_signal.toml,large_signal,$(LARGE_SIGNAL_CORNERS),build/studies/large_signal); \
	  exit $$status; } 2>&1 | tee build/studies/$@.log

# the offset and noise budget by block (doc/budget.md), on the schematic netlists and on the four
# blocks' extractions: the offset bench with one block's mismatch alone, 30 samples at tt and ff (4
# at a time), a run with none to show that the switch acts, the dark offset split at its nodes, and
# the noise split by block; each source's runs in build/budget/SOURCE/runs with the commit they ran on
BUDGET_BLOCKS := tia pair mirror rest all
BUDGET_CORNERS := tt ff
BUDGET_SOURCES := schematic extracted

budget: budget_offset noise_density

build/budget/schematic/all/tia.spice: studies/budget_netlists.py $(NETLISTS) build/netlist/filter_core.spice
	$(PYTHON) studies/budget_netlists.py schematic build/netlist build/budget/schematic

# the extractions are written by make layout
build/budget/extracted/all/tia.spice: studies/budget_netlists.py $(DRAWN:%=build/layout/%.gds)
	$(MAKE) --no-print-directory layout
	$(PYTHON) studies/budget_netlists.py extracted build/extracted build/budget/extracted

BUDGET_NETLISTS := $(BUDGET_SOURCES:%=build/budget/%/all/tia.spice)

budget_offset: $(BUDGET_NETLISTS) | build/studies
	@# the run with no mismatch has no spread for the row to judge: budget_summary checks it
	set -o pipefail; { status=0; for source in $(BUDGET_SOURCES); do runs=build/budget/$$source/runs; \
	  mkdir -p $$runs; \
	  { git rev-parse HEAD; git status --porcelain --untracked-files=no | awk '{print $$2}'; } >$$runs/tree_offset.txt; \
	  signoff sim studies/budget.toml offset -D source=$$source -D block=none --corner tt --samples 4 -j 4 \
	    --out $$runs/offset_none_tt; \
	  for corner in $(BUDGET_CORNERS); do for block in $(BUDGET_BLOCKS); do \
	    signoff sim studies/budget.toml offset -D source=$$source -D block=$$block --corner $$corner \
	      --samples 30 -j 4 --out $$runs/offset_$${block}_$$corner || status=1; \
	  done; done; \
	  echo "$$source:"; $(PYTHON) studies/budget_summary.py $$runs || status=1; \
	done; exit $$status; } 2>&1 | tee build/studies/$@.log

budget_split: $(BUDGET_NETLISTS) | build/studies
	set -o pipefail; { status=0; for source in $(BUDGET_SOURCES); do runs=build/budget/$$source/runs; \
	  mkdir -p $$runs; \
	  { git rev-parse HEAD; git status --porcelain --untracked-files=no | awk '{print $$2}'; } >$$runs/tree_split.txt; \
	  signoff sim studies/budget.toml budget_systematic -D source=$$source -D block=all --corner tt \
	    --out $$runs/systematic_tt || status=1; \
	  signoff sim studies/budget.toml budget_noise -D source=$$source -D block=all --corner tt \
	    --out $$runs/noise_tt || status=1; \
	done; exit $$status; } 2>&1 | tee build/studies/$@.log

# the total output noise density of the budget_split run on the extractions
noise_density: budget_split
	$(PYTHON) -m studies.noise_plot build/budget/extracted/runs/noise_tt/spec/budget_noise/tt/noise.raw doc/noise_density.png

# the offset rows' record outside CI (doc/studies.md): the offset bench over 100 fixed-seed
# mismatch samples at ff on the extractions, four at a time
offset_record: netlists layout | build/studies
	set -o pipefail; { { git rev-parse HEAD; git status --porcelain --untracked-files=no | awk '{print $$2}'; } \
	    >build/studies/offset_record_tree.txt; \
	  signoff sim signoff/tolvane.toml offset --corner ff --samples 100 -j 4 --out build/studies/offset_record; \
	} 2>&1 | tee build/studies/$@.log

# the nodesets from which the benches start (benches/seeds, written by benches/seeds.py under
# studies/seeds.toml): the dark channel at code 7 at each corner, supply and temperature the
# sign-off runs, four at a time; rerun after a change to a block, and commit the seeds
seeds: netlists layout | build/studies
	set -o pipefail; { status=0; \
	  signoff sim studies/seeds.toml seeds --corner tt --at vdd=3.0,3.3,3.6 --at temp=-40,27,105 -j 4 \
	    --out build/seeds/tt || status=1; \
	  signoff sim studies/seeds.toml seeds --corner ss,ff --at temp=-40,27,105 -j 4 --out build/seeds/ssff \
	    || status=1; \
	  exit $$status; } 2>&1 | tee build/studies/$@.log

# the cutoff budget (doc/budget.md): the trim bench at tt, ss and ff on the extracted core and on
# the schematic core (--schematic), two runs at a time; at tt, 30 samples with the bias cell's
# mismatch alone and 20 with every device's, on the schematic netlists and on the extractions, four
# samples at a time (the trim bench runs two ngspice at once, so at most eight run); then the table
BUDGET_CUTOFF_SAMPLES := bias:30 all:20

budget_cutoff: budget_cutoff_corners budget_cutoff_samples
	$(PYTHON) studies/budget_cutoff.py build/budget/cutoff 2>&1 | tee build/studies/$@.log

budget_cutoff_corners: netlists layout | build/studies
	@mkdir -p build/budget/cutoff
	set -o pipefail; { status=0; runs=build/budget/cutoff; \
	  { git rev-parse HEAD; git status --porcelain --untracked-files=no | awk '{print $$2}'; } >$$runs/tree_corners.txt; \
	  trim() { signoff sim signoff/tolvane.toml trim --corner $$1 -j 1 $$3 --out $$runs/trim_$$2_$$1 \
	    >$$runs/trim_$$2_$$1.log 2>&1; }; \
	  for pair in "tt extracted:ss extracted" "ff extracted:tt schematic" "ss schematic:ff schematic"; do \
	    first=$${pair%%:*}; second=$${pair##*:}; \
	    trim $${first% *} $${first#* } $$([ "$${first#* }" = schematic ] && echo --schematic) & one=$$!; \
	    trim $${second% *} $${second#* } $$([ "$${second#* }" = schematic ] && echo --schematic) & two=$$!; \
	    wait $$one || status=1; wait $$two || status=1; \
	  done; \
	  for kind in extracted schematic; do for corner in tt ss ff; do cat $$runs/trim_$${kind}_$$corner.log; done; done; \
	  exit $$status; } 2>&1 | tee build/studies/$@.log

budget_cutoff_samples: $(BUDGET_NETLISTS) | build/studies
	@mkdir -p build/budget/cutoff
	set -o pipefail; { status=0; runs=build/budget/cutoff; \
	  { git rev-parse HEAD; git status --porcelain --untracked-files=no | awk '{print $$2}'; } >$$runs/tree_samples.txt; \
	  for source in $(BUDGET_SOURCES); do for entry in $(BUDGET_CUTOFF_SAMPLES); do \
	    signoff sim studies/budget_cutoff.toml trim -D source=$$source -D block=$${entry%:*} --corner tt \
	      --samples $${entry#*:} -j 4 --out $$runs/samples_$${source}_$${entry%:*} || status=1; \
	  done; done; \
	  exit $$status; } 2>&1 | tee build/studies/$@.log

# records of the Verilog-A model (doc/model_records.md): the model bench at each corner, three at
# once, each with the commit it ran on; then trim sweep, response, pattern and steps on the model
# from each run's parameters, the plots into doc
MODEL_RECORD_CORNERS := tt ss ff

model-records: netlists layout model | build/studies
	@mkdir -p build/records
	set -o pipefail; { $(call at_corners,signoff/tolvane.toml,model,$(MODEL_RECORD_CORNERS),build/records); \
	  $(PYTHON) -m studies.model_records build/records doc || status=1; \
	  exit $$status; } 2>&1 | tee build/studies/$@.log

clean:
	rm -rf build
