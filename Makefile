# astartrim: build, tests and sign-off.
#   make             the main job: the search for co-simulation, the drawn blocks, the top and their
#                    extractions, the benches' save lines, then the channel's sign-off run with the
#                    blocks' runs beside it (its last line is the channel's verdict)
#   make test        the project's own tests: margin tool, rule script, RTL bench and lint
#   make test-margin the margin tool's tests alone
#   make test-rules  the rule script's tests on the small layouts of tests/cases/rules
#   make rtl         build/rtl/astartrim_sar.vvp, the search for d_cosim (Icarus)
#   make layout      build/gds/BLOCK.gds from layout/BLOCK.py for the six blocks and the analog top (KLayout)
#   make extract     build/extracted/BLOCK.spice, each block as signoff extracts it
#   make saves       build/saves/BENCH.inc for every deck bench, from the extracted blocks
#   make png         doc/BLOCK_layout.png from each GDS (generated, committed)
#   make rules       the own rule script (LU.b, wide-line spacing) on each block's GDS
#   make couplings   the top's stray across each Rf and coupling from each search line, from its extraction
#   make crossings   the block benches at the crossing corners, outside CI (build/crossings/table.md)
#   make datasheet   the datasheet's benches at the five corners, outside CI: doc/datasheet.md's tables and plots
#   make flow        the trim search through the kit's OpenROAD flow (build/flow); make gates types its routed netlist into SPICE
#   make gates-startup  the startup bench with the search as the kit's cells at transistor level, outside CI
#   make gates-idle  the search alone as the kit's cells, its supply current after ready (row logic_idle_current, in CI through make)
#   make model-records  the channel model trimmed over offsets and seeds, and its transfer: doc/model.md's records

SHELL := /bin/bash
DECKS := gain loop tz noise step channel startup dac latch calsw offset latch_offset biasstart channelcases
# decks with the search in co-simulation (one analysis only) or a sweep: their prints come at the end
AT_END := channel startup biasstart channelcases offset
# the drawn blocks, each with its own configuration signoff/BLOCK.toml; the benches see their
# extractions. The analog top places the six blocks and has its own configuration too.
BLOCKS := ota_core bias calsw latch feedback poweron
TOP := astartrim_analog
DRAWN := $(BLOCKS) $(TOP)
CELLS := $(DRAWN:%=build/extracted/%.spice)
SCHEMATICS := $(DRAWN:%=-schematic spice/%.spice)
# KLayout takes the project's own temporary folder: the kit's PCell library writes a module to the
# temporary folder, runs it and deletes it as it loads, so two KLayouts that start together in
# one folder (the planted faults' builds, each in its own copy, run side by side) can lose each
# other's file.
KLAYOUT := mkdir -p $(CURDIR)/build/tmp && TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
PYTHON_EXE ?= python3
export ROOT := $(CURDIR)

.PHONY: all deps signoff signoff-blocks signoff-channel test test-margin test-rtl test-rules rtl layout extract saves png rules couplings crossings clean

all: deps signoff

deps:
	bash tools/deps.sh

# the own rule script on each block, then three sets of sign-off runs side by side, each with a
# temporary folder of its own. The routed search at transistor level (signoff/astartrim_gates.toml,
# its one run idle_gates, the longest of all) and the channel's run start at once. signoff starts
# the channel's runs in the order of its rows, the locked rows first. Each block's own
# configuration (DRC, LVS, extraction, its row), all seven at once, starts when the channel's
# first own row starts (the run folder of rtl appears), in the cores that the rest of the queue
# leaves free then; started with the channel, they would delay its locked rows. Should the folder
# never appear, they start when the channel's run ends. The verdicts of the blocks, of the routed
# search and then of the channel are the last lines. Nothing here redraws a layout while a run
# reads it.
BLOCK_RUNS = for b in $(DRAWN); do ( t=$$(mktemp -d); TMPDIR=$$t signoff run signoff/$$b.toml > build/signoff-$$b.log 2>&1; rm -rf $$t ) & done; wait
BLOCK_VERDICTS = for b in $(DRAWN); do echo "== $$b: $$(tail -1 build/signoff-$$b.log)"; done
BLOCK_CHECK = for b in $(DRAWN); do tail -1 build/signoff-$$b.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { cat build/signoff-$$b.log; echo "make: $$b's sign-off run ended in neither PASS nor OPEN"; exit 1; }; done
GATES_RUN = t=$$(mktemp -d); TMPDIR=$$t signoff run signoff/astartrim_gates.toml > build/signoff-astartrim_gates.log 2>&1; rm -rf $$t
GATES_CHECK = tail -1 build/signoff-astartrim_gates.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { cat build/signoff-astartrim_gates.log; echo "make: astartrim_gates's sign-off run ended in neither PASS nor OPEN"; exit 1; }
CHANNEL_OWN := build/signoff/astartrim/spec/rtl

signoff: rtl saves rules couplings
	@mkdir -p build
	@rm -rf build/signoff/astartrim build/signoff/astartrim_gates build/signoff-astartrim.done
	@{ $(GATES_RUN); } & gates=$$!; \
	  { while [ ! -d $(CHANNEL_OWN) ] && [ ! -e build/signoff-astartrim.done ]; do sleep 5; done; \
	   $(BLOCK_RUNS); } & blocks=$$!; \
	  signoff run signoff/astartrim.toml | tee build/signoff-astartrim.log; channel=$${PIPESTATUS[0]}; \
	  touch build/signoff-astartrim.done; \
	  wait $$blocks; \
	  wait $$gates; \
	  $(BLOCK_VERDICTS); \
	  echo "== astartrim_gates: $$(tail -1 build/signoff-astartrim_gates.log)"; \
	  $(BLOCK_CHECK); \
	  $(GATES_CHECK); \
	  tail -1 build/signoff-astartrim.log; \
	  exit $$channel

# each on its own: the blocks' configurations side by side, or the channel's
signoff-blocks: rules saves
	@mkdir -p build
	@$(BLOCK_RUNS)
	@$(BLOCK_VERDICTS)
	@$(BLOCK_CHECK)

signoff-channel: rtl saves
	signoff run signoff/astartrim.toml

rtl: build/rtl/astartrim_sar.vvp

build/rtl/astartrim_sar.vvp: rtl/astartrim_sar.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# always redrawn (3 s), so that a planted layout fault is never left unbuilt
layout:
	@for b in $(DRAWN); do $(KLAYOUT) -r layout/$$b.py || exit 1; done

extract: layout
	@for b in $(DRAWN); do signoff extract signoff/$$b.toml $$b || exit 1; done

saves: extract
	@mkdir -p build/saves
	@test -f build/saves/biasstart_boost.inc || : > build/saves/biasstart_boost.inc
	@for b in $(DECKS); do \
	  test -f build/saves/$$b.inc || : > build/saves/$$b.inc; \
	  tclsh tools/margin/margin.tcl saves $$(case " $(AT_END) " in *" $$b "*) echo -at-end;; esac) \
	    $(SCHEMATICS) -o build/saves/$$b.inc.new benches/$$b.sp spice/astartrim_analog.spice $(CELLS) || exit 1; \
	  { echo "* Generated by make saves (tools/margin/margin.tcl saves) from benches/$$b.sp: do not edit."; cat build/saves/$$b.inc.new; } > build/saves/$$b.inc; \
	  rm -f build/saves/$$b.inc.new; \
	done
	python3 benches/biasstart_boost.py build/saves/biasstart.inc build/saves/biasstart_boost.inc

# the top's stray across each Rf and the coupling from each search line into the guarded nets,
# from the top's extraction; exits 1 on a miss
couplings: extract
	@mkdir -p build
	$(PYTHON_EXE) layout/couplings.py > build/couplings.log || { cat build/couplings.log; exit 1; }
	@tail -1 build/couplings.log

png: layout
	@for b in $(DRAWN); do $(KLAYOUT) -rd cell=$$b -r layout/png.py || exit 1; done

rules: layout
	@for b in $(DRAWN); do $(PYTHON_EXE) layout/rules.py build/gds/$$b.gds $$b || exit 1; done

test: deps test-margin test-rules test-rtl

test-margin:
	tclsh tools/margin/tests/run.tcl

test-rules:
	bash tests/cases/rules/run.sh build/rules-cases

test-rtl:
	@mkdir -p build
	verilator --lint-only -Wall rtl/astartrim_sar.sv
	SIGNOFF_DIR=build/rtl-test bash benches/rtl_sar.sh | tee build/rtl-test.log | tail -2
	@grep -q '^failures = 0$$' build/rtl-test.log || { echo "RTL bench: failures"; exit 1; }

# crossings of the ranges, outside CI: every block bench at each corner of
# crossings/astartrim_crossings.toml, two runs at a time, table in build/crossings/table.md
crossings: rtl saves
	python3 crossings/run.py

clean:
	rm -rf build

# the datasheet, outside CI: its benches and the sign-off's offset bench at the five corners, the
# tables in doc/datasheet.md and its plots (matplotlib in a venv under build/); the trim codes and
# the startup figures are read from the last whole sign-off run (make)
DATASHEET_DECKS := swing rejection step noise tz loop s3
DATASHEET_VENV := build/datasheet/venv
.PHONY: datasheet

datasheet: rtl saves $(DATASHEET_VENV)/installed
	@mkdir -p build/saves/datasheet
	@for b in $(DATASHEET_DECKS); do \
	  test -f build/saves/datasheet/$$b.inc || : > build/saves/datasheet/$$b.inc; \
	  tclsh tools/margin/margin.tcl saves $$(test $$b = s3 && echo -at-end) \
	    $(SCHEMATICS) -o build/saves/datasheet/$$b.inc.new benches/datasheet/$$b.sp spice/astartrim_analog.spice $(CELLS) || exit 1; \
	  { echo "* Generated by make datasheet (tools/margin/margin.tcl saves) from benches/datasheet/$$b.sp: do not edit."; cat build/saves/datasheet/$$b.inc.new; } > build/saves/datasheet/$$b.inc; \
	  rm -f build/saves/datasheet/$$b.inc.new; \
	done
	DATASHEET_PYTHON=$(DATASHEET_VENV)/bin/python python3 tools/datasheet/run.py

$(DATASHEET_VENV)/installed:
	python3 -m venv $(DATASHEET_VENV)
	$(DATASHEET_VENV)/bin/pip install -q matplotlib==3.11.2
	touch $@

# the channel model's long records (trim over offsets and noise seeds, the transfer) into
# doc/model.md, at the parameters of the model bench's tt run (model/params_tt.txt)
.PHONY: model-records
model-records:
	python3 benches/model/records.py model/params_tt.txt doc/model.md build/model-records

# the trim search through the kit's OpenROAD flow (build/flow, about 2 minutes), and its routed
# netlist typed into SPICE of the kit's cells, committed as flow/astartrim_sar_gates.spice
FLOW_RESULTS := build/flow/results/ihp-sg13g2/astartrim_sar/base
.PHONY: flow gates
flow:
	bash flow/run.sh

gates: flow
	python3 flow/gates_to_spice.py $(FLOW_RESULTS)/6_final.v \
	  $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
	  $(FLOW_RESULTS)/6_final.spef flow/astartrim_sar_gates.spice

# the startup bench with the routed search as the kit's cells at transistor level, outside CI
# (about 25 minutes a run at tt; runs and ngspice's stops in doc/gate_level.md)
GATES_CORNER ?= tt
.PHONY: gates-startup
gates-startup: layout
	signoff sim signoff/astartrim_gates.toml startup_gates --corner $(GATES_CORNER) --out build/gates-startup

# the routed search alone at transistor level, its supply current after ready (row
# logic_idle_current), from the gate-level configuration: about 13 minutes at tt
.PHONY: gates-idle
gates-idle:
	signoff sim signoff/astartrim_gates.toml idle_gates --corner tt --out build/gates-idle
