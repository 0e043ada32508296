# tolerant-fold: every target is a verb of the command `tolerant-fold` (python3 -m tolerant_fold).
# `make` builds every netlist, bench and layout from source on the kit under $PDK_ROOT (default sky130A);
# `make test` runs the tests and the sign-offs (fc_ota; the switches and sample_hold on their schematics), and
# prints signoff/pending.

PYTHON ?= python3
TF = $(PYTHON) -m tolerant_fold
SIGNOFF ?= signoff
SETUP = build/.setup

# a target whose recipe fails is deleted, so that no half-built output looks current
.DELETE_ON_ERROR:

# the lookup reads the tables and does not write them, so a change to it re-sizes without a rebuild
LOOKUP_SRC = tolerant_fold/gmid/lookup.py
SIZING_SRC = $(wildcard tolerant_fold/sizing/*.py) $(LOOKUP_SRC)
LAYOUT_SRC = $(wildcard tolerant_fold/layout/*.py)
GMID_SRC = $(filter-out $(LOOKUP_SRC),$(wildcard tolerant_fold/gmid/*.py)) $(wildcard templates/gmid/*.sp.j2)

.PHONY: all setup tables size prove netlist benches layout check table test pytest signoff pending lock clean bench-signoff step-study crossings

all: setup tables netlist benches layout

# the project and the Python packages it imports (pyproject.toml), into the Python that runs it; once a clone
setup: $(SETUP)
$(SETUP): pyproject.toml
	$(PYTHON) -m pip install -q -e '.[test]'
	mkdir -p build && touch $@

# gm/ID tables of nfet_01v8 and pfet_01v8 (5 processes, 3 temperatures) and the Vth mismatch coefficients
tables: build/gmid/mismatch.toml
build/gmid/mismatch.toml: $(GMID_SRC) | $(SETUP)
	$(TF) tables

size: design/sizes.toml
design/sizes.toml doc/sizing.md &: design/targets.toml $(SIZING_SRC) build/gmid/mismatch.toml signoff/fc_ota.limits.toml | $(SETUP)
	$(TF) size
	touch design/sizes.toml doc/sizing.md

# the sized OTA's operating point at tt, ss, ff against the sizing's predictions (15 %); writes its section
# of doc/sizing.md and checks that every figure off stands in signoff/pending
prove: build/netlist/fc_ota.spice
	$(TF) prove

netlist: build/netlist/fc_ota.spice
build/netlist/fc_ota.spice: design/sizes.toml $(wildcard templates/cells/*.j2) tolerant_fold/netlist.py tolerant_fold/sizes.py | $(SETUP)
	$(TF) netlist

benches: build/benches/ota_ac.sp
build/benches/ota_ac.sp: design/sizes.toml $(wildcard templates/benches/*.j2) tolerant_fold/benches.py tolerant_fold/frames.py \
                         tolerant_fold/netlist.py tolerant_fold/sizes.py | $(SETUP)
	$(TF) benches

layout: build/gds/fc_ota.gds
build/gds/fc_ota.gds: build/netlist/fc_ota.spice design/targets.toml $(LAYOUT_SRC) | $(SETUP)
	$(TF) layout

# own layout checks: the guard ring around the input pair, read from the GDS
check: build/gds/fc_ota.gds
	$(TF) check

# the last sign-off run's figures, a corner a line, for the sign-off note
table:
	$(TF) table fc_ota --rows ota_dc_gain phase_margin full_scale_error full_scale_gain

pytest: setup
	$(PYTHON) -m pytest -q

signoff: all
	$(SIGNOFF) run signoff/fc_ota.toml
	$(SIGNOFF) run signoff/switches.toml
	$(SIGNOFF) run signoff/sample_hold.toml

# the shortest benches at the crossings of the ranges that the 21 corners do not hold (signoff/crossings.toml):
# fc_ota's ota_ac extracted, the switches' switch_track and cmfb_step on their schematics; outside CI
crossings: all
	$(SIGNOFF) run signoff/fc_ota_crossings.toml
	$(SIGNOFF) run signoff/switches_crossings.toml

# a benchmark, not a test: fc_ota's whole sign-off in core-minutes and wall time, then hold_tran's core-seconds per
# simulated ns at ss_1v62_m40
bench-signoff: all
	$(TF) bench-signoff --signoff $(SIGNOFF)

# hold_tran at maximum steps of 2 to 50 ps on the extracted fc_ota at ss_1v62_m40, from signoff's run folder,
# against a 2 ps run at reltol 1e-5
step-study: benches
	$(SIGNOFF) sim signoff/fc_ota_study.toml hold_tran --corner ss_1v62_m40
	$(TF) step-study --steps 2 10 20 50 --reference-reltol 1e-5

pending:
	@echo "signoff/pending (open items):"; cat signoff/pending

test: all
	$(MAKE) pytest
	$(MAKE) prove
	$(MAKE) check
	$(MAKE) signoff
	$(MAKE) pending

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
