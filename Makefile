# obpcell flow: source -> GDS -> DRC -> extraction -> LVS -> reports.
#   make        install the pinned Python packages into .venv and build the library and its reports
#   make test   the same build, then every test (this is what .ci/run calls)
# Everything under build/ is rebuilt from source; nothing there is committed.

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV   := .venv
PY     := $(VENV)/bin/python
BUILD  := build
JOBS   ?= $(shell nproc)
STAMP  := $(VENV)/.installed
# the long throughput stages (characterisation, gcd) run at a lower CPU priority, so that beside
# them the stages with a wall-clock limit of their own (the CCAL set: 10 minutes) and the
# routed blocks' single-threaded DRC decks get the cores first; on an idle machine it changes nothing
BULK   := nice -n 10

export PYTHONPATH := $(CURDIR)
export PDK ?= sky130A

.PHONY: all venv sweep signoff cells views char char-cell liberty libcheck pictures block blockb blockb-sim block-orfs gcd synth pcg ccal test unmet release clean

all: signoff cells char libcheck pictures block blockb blockb-sim synth gcd pcg ccal

venv: $(STAMP)
$(STAMP): requirements.txt
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set (the folder that holds $(PDK))"; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# 1. PCell sweep GDS from source
sweep: $(STAMP)
	$(PY) -m obpcell.flows.sweep $(BUILD)/sweep

# 2-4. DRC (Magic, two KLayout decks), extraction + LVS of every FET, cut redundancy
signoff: $(STAMP)
	$(PY) -m obpcell.flows.pcell_signoff $(BUILD) --jobs $(JOBS)

# row cells: GDS, DRC in two contexts x three engines, extraction, LVS, LEF check, kit XOR,
# redundancy, pictures, DC checks; `make cells CELL="obpcell__inv_1 obpcell__inv_2"` signs off only these
cells: $(STAMP)
	$(PY) -m obpcell.flows.cell_signoff $(BUILD) --jobs $(JOBS) $(foreach c,$(CELL),--cell $(c))

# rewrite the committed LEF, Verilog and CDL in lib/ from the cell descriptions
views: $(STAMP)
	$(PY) -m obpcell.flows.cell_signoff $(BUILD) --write-views lib

# characterisation at tt and ss: Liberty, OpenSTA check, re-simulation, comparison with the kit
char: cells
	$(BULK) $(PY) -m obpcell.flows.characterize $(BUILD) --jobs $(JOBS)

# characterise only some cells (CELL="obpcell__a obpcell__b"): build/char/partial/, never lib/
char-cell: cells
	$(PY) -m obpcell.flows.characterize $(BUILD) --jobs $(JOBS) $(foreach c,$(CELL),--cell $(c))

# copy the characterised Liberty files into the committed lib/
liberty: char
	cp $(BUILD)/char/lib/obpcell__*.lib lib/

# the independent check of the committed Liberty files: its own ngspice benches (no code shared with
# the characterisation) on the extracted netlists of the specification's sample cells at every
# corner, every entry type at two table points or more; report build/reports/liberty_check.{md,json},
# fails on any entry out of its tolerance
libcheck: cells
	$(BULK) $(PY) -m obpcell.flows.libcheck $(BUILD) --jobs $(JOBS)

# the routed test block: every logic cell >= 2 times, OpenROAD place and route
# (flow/block.tcl, platform flow/platform/obpcell), GDS merge, DRC x3, extraction, LVS;
# report build/reports/block.{md,json,png}
block: cells
	$(PY) -m obpcell.flows.block $(BUILD) --threads $(JOBS)

# block B: 16 scan flops around a two-level CCAL XOR2/NAND2 array, a written netlist
# (obpcell/flows/block/block_b.py); gate-level scan test (iverilog), then the block flow above;
# reports build/reports/block_b.{md,json,png} and block_b_scan.json
blockb: cells
	$(PY) -m obpcell.flows.block.block_b $(BUILD) --threads $(JOBS)

# block B on ngspice: Magic's extraction of the routed block with capacitances, on its
# 2N2P generator at the specification's block B corner and frequency, against the Verilog model; a copy with one CCAL gate's VPC/VPCB swapped; the
# launch/capture phase sweep of a slice; report build/reports/block_b_sim.{md,json}
blockb-sim: blockb
	$(PY) -m obpcell.flows.ccal.block_sim $(BUILD) --jobs $(JOBS)

# the same block through OpenROAD-flow-scripts on our platform (not part of `make test`)
block-orfs: block
	env $$($(PY) -m obpcell.spec sdc-env block_orfs) ABC_CLOCK_PERIOD_IN_PS= $(MAKE) -C $$FLOW_HOME DESIGN_CONFIG=$(CURDIR)/flow/orfs/config.mk WORK_HOME=$(CURDIR)/$(BUILD)/orfs NUM_CORES=$(JOBS)

# ORFS's gcd (its RTL where ORFS keeps it) through flow/platform/obpcell and through the kit's
# sky130hd at one clock: DRC x3 of the obpcell GDS, both routed netlists simulated against the RTL;
# report build/reports/gcd.{md,json} (cell and core area, slack, power, run time, ratios)
gcd: cells
	$(BULK) $(PY) -m obpcell.flows.gcd $(BUILD) --jobs $(JOBS)

# the 2N2P power-clock generator alone: lock at 50/125/250 kHz x tt/ss/ff, energy, sizing sweep,
# time-base estimate, planted bad inductors; report build/reports/pcg.{md,json}
pcg: $(STAMP)
	$(PY) -m obpcell.flows.ccal.pcg $(BUILD) --jobs $(JOBS)

# the CCAL gates (Magic R+C netlists of `make cells`) on their 2N2P generators at tt/ss/ff x 50/125/250 kHz:
# function, swing, hold margin, chain, energy per transition beside the kit and our CMOS cells;
# report build/reports/ccal.{md,json}
ccal: cells
	$(PY) -m obpcell.flows.ccal build $(BUILD) --jobs $(JOBS) --ccal-source extracted

pictures: signoff
	$(PY) -m obpcell.views.pictures $(BUILD)

# synthesis of tests/cases/ onto sky130_fd_sc_hd and obpcell: SAT proof, simulation, timing, comparison
# (obpcell is skipped, with the reason, until its Liberty holds a functionally complete set)
synth: $(STAMP)
	$(PY) -m obpcell.flows.synth $(BUILD) --jobs $(JOBS)

# the build stages side by side once the cells are signed off (char keeps every core busy for most
# of the run; block's long pole is one single-threaded DRC deck, gcd two ORFS runs), then pytest,
# then the unmet list; the stages with a time limit of their own or a single-threaded long pole
# first, char and gcd (BULK) at a lower CPU priority beside them. Each step's wall and CPU time
# goes to build/reports/ci_time.json for the specification's CI limits.
CI_CLOCK := $(PYTHON) -m obpcell.flows.ci_clock
test:
	$(CI_CLOCK) --reset $(BUILD)/reports build -- $(MAKE) -j6 signoff cells ccal block blockb blockb-sim char libcheck gcd pictures synth pcg \
	  || { $(MAKE) --no-print-directory unmet; exit 1; }
	$(CI_CLOCK) $(BUILD)/reports pytest -- $(PY) -m pytest -q -n $(JOBS) --junitxml=$(BUILD)/reports/pytest.xml tests; \
	  rc=$$?; $(MAKE) --no-print-directory unmet; exit $$rc

# the specification's unmet list (spec/obpcell.toml against build/reports, lib/ and the last test
# run): every target not met, every cell, row, block, study and fault not built; never fails
unmet: $(STAMP)
	$(PY) -m obpcell.flows.unmet --build $(BUILD)

# a release (lib/ and the specification in build/release/obpcell-<version>): refused, with the
# list, while the unmet list holds a row
release: $(STAMP)
	$(PY) -m obpcell.flows.unmet --build $(BUILD) --release $(BUILD)/release

clean:
	rm -rf $(BUILD)
