SIGNOFF ?= signoff
PYTHON ?= python3
FIGURES_MK := $(lastword $(MAKEFILE_LIST))
FIGURES_OUT ?= build/figures
FIGURES_JOBS ?= 2
FIGURES ?= gain_error loop_ac loop_resistance startup conversion inl

# runs that each plot reads, one bench at one corner each
gain_error_RUNS := gain_sweep_typ gain_sweep_slow gain_sweep_fast
loop_ac_RUNS := loop_ac_typ
loop_resistance_RUNS := loop_resistance_typ
startup_RUNS := startup_typ startup_slow
conversion_RUNS := conversion_typ
inl_RUNS := model_typ model_slow model_fast

FIGURE_RUNS := $(addprefix $(FIGURES_OUT)/,$(foreach figure,$(FIGURES),$($(figure)_RUNS)))
SWEEP_RUNS := $(filter $(FIGURES_OUT)/gain_sweep_% $(FIGURES_OUT)/loop_resistance_%,$(FIGURE_RUNS))
CHANNEL_RUNS := $(filter-out $(SWEEP_RUNS),$(FIGURE_RUNS))

run_corner = $(lastword $(subst _, ,$(notdir $@)))
run_bench = $(patsubst %_$(run_corner),%,$(notdir $@))

.PHONY: figures figure-runs $(FIGURE_RUNS)

# the runs go through a make of their own, so that at most FIGURES_JOBS
# simulations run whatever -j the caller gave
figures: cosim layout
	$(MAKE) --no-print-directory -f $(FIGURES_MK) -j$(FIGURES_JOBS) FIGURES="$(FIGURES)" figure-runs
	$(PYTHON) tools/figures.py --runs $(FIGURES_OUT) --out doc/figures $(FIGURES)

figure-runs: $(FIGURE_RUNS)

$(SWEEP_RUNS):
	$(SIGNOFF) sim runs/figures.toml $(run_bench) --corner $(run_corner) --out $@

$(CHANNEL_RUNS):
	$(SIGNOFF) sim signoff/leoslope.toml $(run_bench) --corner $(run_corner) --out $@
