SIGNOFF ?= signoff
SCHEMATIC_MK := $(lastword $(MAKEFILE_LIST))
SCHEMATIC_OUT ?= build/schematic
SCHEMATIC_JOBS ?= 3

# benches whose rows the drawn core can move, at every corner of their rows
SCHEMATIC_BENCHES := frontend_dc loop_ac startup conversion low_current steering sink_settle function model
SCHEMATIC_RUNS := $(foreach bench,$(SCHEMATIC_BENCHES),$(foreach corner,typ slow fast,$(SCHEMATIC_OUT)/$(bench)_$(corner))) \
	$(SCHEMATIC_OUT)/power_typ $(SCHEMATIC_OUT)/gain_mismatch_typ

schematic_corner = $(lastword $(subst _, ,$(notdir $@)))
schematic_bench = $(patsubst %_$(schematic_corner),%,$(notdir $@))
# mismatch samples as the rows have them; low_current runs its nominal sample only
schematic_samples = $(if $(filter gain_mismatch,$(schematic_bench)),30,0)

.PHONY: schematic schematic-runs $(SCHEMATIC_RUNS)

# the whole channel with the drawn blocks' schematics in place of their
# extracted netlists, for the datasheet's comparison
schematic: cosim layout
	$(MAKE) --no-print-directory -k -f $(SCHEMATIC_MK) -j$(SCHEMATIC_JOBS) schematic-runs

schematic-runs: $(SCHEMATIC_RUNS)

$(SCHEMATIC_RUNS):
	mkdir -p $(SCHEMATIC_OUT)
	$(SIGNOFF) sim signoff/leoslope.toml $(schematic_bench) --corner $(schematic_corner) --schematic \
		--samples $(schematic_samples) --out $@ > $@.log 2>&1 || { tail -n 5 $@.log; exit 1; }
