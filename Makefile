# ----------------------------------------------------------------------
# Makefile    launchsize build, sign-off and tests
# ----------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# The Python packages go into a virtual environment, because a system
# Python can be externally managed (PEP 668). Python 3.11 is taken where
# it is on PATH, and python3 otherwise (pyproject.toml allows 3.11 to 3.13).
VENV        := .venv
BASE_PYTHON ?= $(shell command -v python3.11 || command -v python3)
PYTHON      := $(VENV)/bin/python
INSTALLED   := $(VENV)/.installed

CELLS    := input_pair load_mirror bias_mirror output_stage nulling miller_cap
TOP      := miller_opamp
GDS      := $(CELLS:%=build/gds/%.gds) build/gds/$(TOP).gds
NETLISTS := $(CELLS:%=cells/%.spice)
PICTURES := $(CELLS:%=doc/%.png)

TABLES   := build/tables/.done
SWEEP    := launchsize/tables.py launchsize/resistors.py launchsize/rawfile.py designs/opamp.toml signoff/opamp.limits.toml
SIZES    := build/design/miller_opamp.json
BENCHES  := build/benches/.done
SIZING   := launchsize/sizing.py launchsize/amplifier.py designs/opamp.toml designs/miller_opamp_wiring.toml signoff/opamp.limits.toml

.PHONY: all install tools tables squarelaw size layout netlists netlist cells benches verify tracking study-nulling study-nulling-attempts study-square-law study-loop-gain study-terminal rules signoff extracted wiring design-wiring pictures test clean

all: install tables squarelaw size layout netlists netlist benches verify tracking rules signoff

# ----------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------
install: tools $(INSTALLED)

$(INSTALLED): pyproject.toml
	@test -x $(PYTHON) || $(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

tools:
	@for tool in magic netgen klayout ngspice signoff patch; do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -f $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc || \
		{ echo "missing kit: $(PDK_ROOT)/sky130A"; exit 1; }

# ----------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------
tables: $(TABLES)

$(TABLES): $(SWEEP) | $(INSTALLED)
	$(PYTHON) -m launchsize tables designs/opamp.toml --out build/tables
	touch $@

squarelaw: | $(INSTALLED)
	$(PYTHON) -m launchsize squarelaw designs/opamp.toml --out build/squarelaw

size: $(SIZES)

$(SIZES): $(TABLES) $(SIZING)
	$(PYTHON) -m launchsize size designs/opamp.toml --out build/design

# Predictions against the simulated schematic, and the tracking check on
# the simulated operating points
POINTS   := build/design/operating_points.json

verify: $(SIZES) $(BENCHES) squarelaw
	$(PYTHON) -m launchsize verify designs/opamp.toml
	$(PYTHON) -m launchsize verify designs/opamp.toml --squarelaw build/squarelaw/opamp.json

tracking: $(POINTS) | $(INSTALLED)
	$(PYTHON) -m launchsize tracking designs/opamp.toml

# verify writes the same file, so that tracking after it simulates nothing
$(POINTS): $(SIZES) $(BENCHES) cells/miller_opamp.spice launchsize/verify.py
	$(PYTHON) -m launchsize verify designs/opamp.toml --points-only

# Study 2: the four forms of the nulling network at every locked corner and
# crossing. The ngspice runs go to STUDY_RUNS, and JOBS caps the runs at once.
STUDY_RUNS ?= /tmp/nulling_study

study-nulling: $(SIZES)
	$(PYTHON) -m launchsize.studies.nulling designs/opamp.toml --runs $(STUDY_RUNS) $(if $(JOBS),--jobs $(JOBS))

# The attempts at the tracking form, on the tables and in ngspice
ATTEMPT_RUNS ?= /tmp/nulling_attempts

study-nulling-attempts: $(SIZES) $(TABLES)
	$(PYTHON) -m launchsize.studies.nulling_attempts designs/opamp.toml --runs $(ATTEMPT_RUNS) $(if $(JOBS),--jobs $(JOBS))

# Study 1: the paper's square law with three K' sets against the tables,
# at the six locked corners. Its sign-off runs go to build/signoff/square_law_*.
SQUARE_LAW_RUNS ?= /tmp/square_law_study

study-square-law: $(SIZES) $(TABLES)
	$(PYTHON) -m launchsize.studies.square_law designs/opamp.toml --runs $(SQUARE_LAW_RUNS) $(if $(JOBS),--jobs $(JOBS))

# Study 3: the probe in the real loop against the broken loop, in the
# follower and a gain of 4, at the six locked corners and two crossings
LOOP_GAIN_RUNS ?= /tmp/loop_gain_study

study-loop-gain: $(SIZES) cells/miller_opamp.spice
	$(PYTHON) -m launchsize.studies.loop_gain designs/opamp.toml --runs $(LOOP_GAIN_RUNS) $(if $(JOBS),--jobs $(JOBS))

# Terminal resistance of single fingers at several widths, drawn as in the
# cells and extracted by signoff
study-terminal: | $(INSTALLED)
	$(PYTHON) -m launchsize.studies.terminal draw
	signoff extract build/terminal/terminal.toml --to build/terminal/extracted
	$(PYTHON) -m launchsize.studies.terminal read

# ----------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------
layout: $(SIZES)
	$(PYTHON) -m launchsize.layout --sizes $(SIZES) $(CELLS) $(TOP)

netlists: $(SIZES)
	$(PYTHON) -m launchsize.netlist --sizes $(SIZES)

netlist: build/cells/miller_opamp.spice

build/cells/miller_opamp.spice: $(SIZES) launchsize/schematic.py launchsize/templates/miller_opamp.spice.j2
	$(PYTHON) -m launchsize.schematic $(SIZES) --out build/cells

cells: build/cells/miller_opamp.spice
	cp build/cells/miller_opamp.spice cells/miller_opamp.spice

# Benches go to build/benches at the VCM of the sizing record; `launchsize
# benches --out benches` writes the committed copies, which [[rebuilt]]
# compares with these
benches: $(BENCHES)

$(BENCHES): launchsize/benches.py $(wildcard launchsize/templates/benches/*.j2) designs/opamp.toml $(SIZES) | $(INSTALLED)
	$(PYTHON) -m launchsize benches designs/opamp.toml --record $(SIZES) --out build/benches
	touch $@

# miller_cap holds no MOS, so it has no guard ring to check
rules: layout
	$(PYTHON) rules/guard_ring.py $(filter-out build/gds/miller_cap.gds,$(GDS))

pictures: layout $(TABLES)
	for cell in $(CELLS) $(TOP); do \
		klayout -zz -r launchsize/layout/picture.py \
			-rd gds=build/gds/$$cell.gds -rd png=doc/$$cell.png || exit 1; \
	done
	$(PYTHON) -m launchsize.curves designs/opamp.toml build/tables doc/gmid_tt.png
	$(PYTHON) -m launchsize.plots

# ----------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------
signoff: layout netlists netlist benches
	signoff run signoff/opamp.toml

# Predictions against the figures that the last `signoff run` measured on
# the extracted layout. Nothing is rebuilt first, so that the predictions
# stay those of the design that was signed off.
SIGNOFF_VALUES := build/signoff/opamp/spec/values.csv

extracted: | $(INSTALLED)
	$(PYTHON) -m launchsize verify designs/opamp.toml --extracted $(SIGNOFF_VALUES)

# Wiring capacitance of VA, VZ and OUT in Magic's extraction of the whole
# amplifier, beside the 20 to 40 fF that the sizing engine once assumed, the
# resistance from the supply and output ports to each device group, and the
# summary of the loop's nodes; the record is then predicted again with that
# summary. `make design-wiring` copies the summary to the design's input.
wiring: layout
	signoff extract signoff/opamp.toml miller_opamp
	$(PYTHON) -m launchsize.wiring build/extracted/miller_opamp.spice --summary build/extracted/wiring.toml \
		--resistance VDD OUT VSS --terminals
	$(PYTHON) -m launchsize.rewire designs/opamp.toml --summary build/extracted/wiring.toml

design-wiring:
	cp build/extracted/wiring.toml designs/miller_opamp_wiring.toml

test: install layout $(TABLES) $(SIZES)
	$(PYTHON) -m pytest -q -rx

clean:
	rm -rf build
