# Gavra build
override PDK := ihp-sg13g2
export PDK
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/gavra.toml

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := bias amp cmfb mdac comparator preamp ladder shift_down shift_up
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/cosim/gavra_correct.vvp
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT := build/layout/amp.gds
MERGED := build/layout/amp_merged.spice
SPLIT := build/layout/amp_split.spice
MODEL := build/model/gavra_model
LOGIC := build/logic/gavra_logic build/logic/gavra_reset.vvp
MODEL_SOURCES := model/gavra_text.sv model/gavra_model.sv rtl/gavra_correct.sv
VERILATOR := verilator --binary --timing -j 2 -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
	-Wno-BLKSEQ -Wno-ZERODLY

.PHONY: all netlist cosim model logic layout layout-png venv unit adc10 adc2p5 adc10-cosim model-fault test crossings overrange noise datasheet clean

all: netlist cosim model logic layout $(MERGED) $(SPLIT) venv

netlist: $(NETLISTS)

cosim: $(COSIM)

model: $(MODEL)

logic: $(LOGIC)

layout: $(LAYOUT)

venv: $(VENV)/done

# netlist one leaf cell as a subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@echo "netlisting $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; cat build/netlist/$*.log; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* has missing symbols"; exit 1; }

# correction logic for the d_cosim benches
$(COSIM): rtl/gavra_correct.sv tb/gavra_correct_cosim.sv
	@mkdir -p $(@D)
	@echo "compiling the correction logic for d_cosim"
	iverilog -g2012 -o $@ $^

# build the real-number model of the analog core with the correction logic
$(MODEL): $(MODEL_SOURCES) model/gavra_model_main.sv
	@mkdir -p $(@D)
	@echo "building the model with Verilator"
	@$(VERILATOR) --top-module gavra_model_main -Mdir $(@D)/obj -o gavra_model $^ \
		> $(@D)/build.log 2>&1 || { cat $(@D)/build.log; exit 1; }
	@cp $(@D)/obj/gavra_model $@

# build the logic bench around the model
build/logic/gavra_logic: $(MODEL_SOURCES) tb/logic/gavra_logic_tb.sv
	@mkdir -p $(@D)
	@echo "building the logic bench with Verilator"
	@$(VERILATOR) --top-module gavra_logic_tb -Mdir $(@D)/obj -o gavra_logic $^ \
		> $(@D)/build.log 2>&1 || { cat $(@D)/build.log; exit 1; }
	@cp $(@D)/obj/gavra_logic $@

# compile the reset test of the correction logic for Icarus
build/logic/gavra_reset.vvp: tb/logic/gavra_reset_tb.sv rtl/gavra_correct.sv
	@mkdir -p $(@D)
	@echo "compiling the reset test"
	iverilog -g2012 -o $@ $^

# draw the amp in Magic, then add the rppd EXTBlock that Magic leaves out
# Old .mag files are removed first, because Magic would load and paint over them.
$(LAYOUT): layout/amp.tcl layout/extblock.py
	@mkdir -p $(@D)
	@rm -f $(@D)/*.mag $@
	@echo "drawing amp"
	@cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/amp.tcl < /dev/null > amp.log 2>&1
	@grep -q '^wrote amp.gds' $(@D)/amp.log || { echo "magic did not finish amp"; cat $(@D)/amp.log; exit 1; }
	@grep '^magic drc errors' $(@D)/amp.log
	@$(PYTHON_EXE) layout/extblock.py $@

# extracted amp with its parallel fingers merged, for the converter benches
# Magic gives every finger its own device, which made a whole-converter run
# about a third slower than with the schematic.
$(MERGED): $(LAYOUT) build/netlist/amp.spice layout/merge_parallel.py signoff/amp.toml
	@echo "extracting amp"
	@signoff extract signoff/amp.toml amp > build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	@python3 layout/merge_parallel.py build/extracted/amp.spice $@

# the same amp with its load gates on a node of their own, for the amp bench
# The bench opens the first-stage common-mode loop between vgl and the load gates.
$(SPLIT): $(MERGED) layout/split_load_gates.py layout/merge_parallel.py
	@python3 layout/split_load_gates.py $(MERGED) $@

# picture of the amp for the README
layout-png: $(LAYOUT)
	$(PYTHON_EXE) layout/picture.py $(LAYOUT) doc/amp_layout.png

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	@touch $@

unit: venv model
	$(PYTHON) -m unittest discover -s tests -v

# one whole-converter run at the typical corner
# signoff sim also exits non-zero when a row of the bench is missed, so the
# run counts as done when it has drawn the spectrum, and a missed row is
# reported after the figures.
adc10 adc2p5: all
	@status=0; signoff sim $(CONFIG) $@ --corner tt || status=$$?; \
	run=build/signoff/gavra.sim.$@/spec/$@/tt; \
	if [ -d $$run/converter ]; then run=$$run/converter; fi; \
	if [ ! -s $$run/spectrum.png ]; then \
		echo "$@ run failed: no spectrum in $$run (signoff sim exit $$status)"; exit 1; \
	fi; \
	cp $$run/spectrum.png build/$@_spectrum.png; \
	echo "spectrum in build/$@_spectrum.png"; \
	if [ $$status -ne 0 ]; then echo "signoff sim exit $$status: a row above is missed or has no value"; fi

# whole converter at tt with the logic co-simulated in d_cosim, outside CI
# The run's post script replays the logic on the same run's decisions and
# fails when a code differs.
adc10-cosim: all
	@status=0; signoff sim tb/records.toml adc10_cosim --corner tt > build/adc10_cosim.log 2>&1 || status=$$?; \
	run=build/signoff/records.sim.adc10_cosim/spec/adc10_cosim/tt; \
	grep -E '^(sndr_db|compared_codes|code_mismatches|sample) ' $$run/post.log || true; \
	if ! grep -q '^code_mismatches = 0$$' $$run/post.log; then \
		echo "adc10-cosim failed (signoff sim exit $$status), see build/adc10_cosim.log and $$run"; exit 1; \
	fi

# planted fault of the code-by-code rows, outside CI
# A copy of the tree runs adc10 at tt with MDAC2's feedback one unit short in the
# converter run alone. The fault counts as caught when a code_diff row of that
# run is missed; a run that stops counts as not run.
FAULT := build/fault/mdac2_cf_short
model-fault: all
	@rm -rf $(FAULT) && mkdir -p $(FAULT)/build
	@git ls-files -z | xargs -0 cp --parents -t $(FAULT)
	@cp -a build/netlist build/layout build/extracted build/model $(FAULT)/build/
	@ln -s $(abspath $(VENV)) $(FAULT)/.venv
	@cd $(FAULT) && patch -p1 --quiet < tests/faults/mdac2_cf_short.patch
	@echo "running adc10 at tt with tests/faults/mdac2_cf_short.patch applied, in $(FAULT)"
	@cd $(FAULT) && signoff sim $(CONFIG) adc10 --corner tt > ../mdac2_cf_short.log 2>&1 || true
	@$(PYTHON) tb/fault_verdict.py mdac2_cf_short $(FAULT)/build/signoff/gavra.sim.adc10/spec/values.csv \
		code_diff_max code_diff_share

# whole converter 2 dB beyond full scale, outside CI
overrange: all
	signoff sim tb/records.toml overrange --corner tt

# block benches at the crossings, outside CI
crossings: all
	@status=0; signoff run tb/crossing/crossings.toml > build/crossings.log 2>&1 || status=$$?; \
	tail -n 40 build/crossings.log; \
	$(PYTHON) tb/crossing/table.py || status=1; exit $$status

# MDAC1 and amp noise from .noise at tt, outside CI, recorded for the datasheet
noise: all
	@signoff sim tb/records.toml noise --corner tt > build/noise.log 2>&1 || { cat build/noise.log; exit 1; }
	@cat build/noise.log
	@$(PYTHON) doc/datasheet.py --record-noise build/signoff/records.sim.noise/spec/noise/tt/run.log

# datasheet from the build folder of a finished CI run (BUILD=path/to/build)
BUILD ?= build
datasheet: venv
	$(PYTHON) doc/datasheet.py $(BUILD)

# sign off the drawn amp and the converter, then sum the simulation time
test: all unit
	@echo "open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi
	@status=0; \
	signoff run signoff/amp.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	python3 scripts/run_minutes.py build/signoff/amp build/signoff/gavra || status=1; \
	exit $$status

clean:
	rm -rf build
