# leoslope build and test entry points

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/leoslope.toml
# the drawn blocks first, then the whole channel on their extracted netlists
CONFIGS := signoff/leo_frontend.toml signoff/leo_mirror.toml signoff/leo_sink.toml $(CONFIG)

.PHONY: all setup gmid test pytest signoff pending conversion tolerance overrange-long ceiling nodesets clean

all: setup cosim gmid layout

setup:
	$(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt

include mk/logic.mk
include mk/layout.mk
include mk/crossings.mk
include mk/noise.mk
include mk/flow.mk
include mk/figures.mk
include mk/schematic.mk

gmid: build/gmid/nmos_tt.csv

build/gmid/nmos_tt.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py

# what a simulation through a configuration reads: the sequencer's d_cosim
# library and the drawn core's GDS, whatever signoff extracts from it
SIMULATION_INPUTS := $(COSIM_LIB) $(LAYOUT_GDS)

# one conversion at the typical corner
conversion: setup $(SIMULATION_INPUTS)
	$(SIGNOFF) sim $(CONFIG) function --corner typ

test: all pytest signoff pending

pytest: cosim
	$(PYTHON) -m pytest -q tests

# every configuration runs whole even when an earlier one fails
signoff: $(SIMULATION_INPUTS)
	@failed=""; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		$(SIGNOFF) run $$config | tee build/signoff-$$name.log; \
		tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || failed="$$failed $$name"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# low_current at typical with every tolerance ten times tighter
tolerance: $(SIMULATION_INPUTS)
	$(SIGNOFF) sim runs/tolerance.toml low_current --corner typ --out build/runs/tolerance

# long-setting conversion at 150 nA, which must set OVR
overrange-long: $(SIMULATION_INPUTS)
	$(SIGNOFF) sim runs/records.toml overrange_long --corner typ --out build/runs/overrange_long

clean:
	rm -rf build

# the whole-channel benches' nodesets, from the conversion bench's zero-input
# operating points at the three corners; rewrites benches/channel_nodes.csv and the decks
nodesets: $(SIMULATION_INPUTS)
	$(SIGNOFF) sim $(CONFIG) conversion --corner slow,typ,fast --out build/runs/nodesets
	$(PYTHON) tools/nodesets.py build/runs/nodesets
	$(PYTHON) tools/decks.py

# long-setting conversion at 400 nA at the slow corner, INT at the mirror's ceiling
ceiling: $(SIMULATION_INPUTS)
	$(SIGNOFF) sim runs/records.toml ceiling_long --corner slow --out build/runs/ceiling_long
