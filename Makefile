# angle-rail build and checks

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
CONFIG := signoff/angle_rail.toml
CONFIGS := signoff/angle_rail.toml signoff/angle_rail_layout.toml
BENCHES := supply follow settle swing startup loop

.PHONY: all typical check test signoff rules pending clean crossings model
.PHONY: datasheet datasheet-offset datasheet-ugf

all: layout model typical

# the Verilog-A model, compiled for ngspice
OPENVAF ?= openvaf
MODEL_OSDI := build/model/angle_rail.osdi
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/angle_rail.va
	mkdir -p $(dir $@)
	$(OPENVAF) model/angle_rail.va -o $@

# the whole circuit at the typical corner, one bench at a time
typical:
	@for bench in $(BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# the drawn macro, from the kit's PCells
.PHONY: layout layout-png
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# The kit's PCell library writes and deletes a fixed file in the temporary folder, so two
# builds at once (planted faults) race on it; each build gets its own.
layout:
	mkdir -p build/tmp
	TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/angle_rail.py

layout-png: layout
	$(KLAYOUT) -zz -r layout/picture.py

# outside CI: the crossing corners, each block's shortest bench once, into doc/crossings.rst
crossings:
	$(PYTHON) benches/crossings.py

# outside CI: the datasheet's curves of the extracted macro into doc/, recorded in
# doc/curves.rst, and its results table from the last whole signoff run
datasheet: layout model
	$(PYTHON) benches/datasheet.py step swing_load noise psrr wake

# 20 trim samples at tt
datasheet-offset:
	$(PYTHON) benches/datasheet.py offset_trim

# reads the model bench's levels.csv at every corner, left by a whole signoff run
MODEL_RUNS ?= build/signoff/angle_rail/spec/model
RUN ?= the last signoff run
datasheet-ugf:
	$(PYTHON) benches/datasheet.py ugf_pm --model-runs $(MODEL_RUNS) --model-source "$(RUN)"
	$(PYTHON) benches/results_table.py --run "$(RUN)"

test:
	$(PYTHON) -m pytest -q tests

signoff: layout model
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# our own LU.b and wide-metal counts on the built GDS; any violation fails make check
rules: layout
	$(PYTHON) layout/rules.py build/layout/angle_rail.gds --cell angle_rail --strict

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the test command: pytest, the layout and its own rule counts, the whole sign-off of
# each configuration, then what is still open
check: layout model
	$(PYTHON) -m pytest -q tests
	$(PYTHON) layout/rules.py build/layout/angle_rail.gds --cell angle_rail --strict
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
		echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build .pytest_cache
