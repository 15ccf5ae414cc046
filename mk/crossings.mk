SIGNOFF ?= signoff
CROSSINGS_OUT ?= build/runs/crossings
CROSSINGS_JOBS ?= 2

.PHONY: crossings

# each block's shortest bench at the corners that the ranges allow, outside CI
# the table is printed even when a row fails, and the target then fails too
crossings: $(LAYOUT_GDS)
	$(SIGNOFF) run runs/crossings.toml -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT); \
	status=$$?; cat $(CROSSINGS_OUT)/spec/table.md; exit $$status
