PYTHON ?= python3
PYTHON_EXE ?= python3
LAYOUT_CELLS := leo_frontend leo_mirror leo_sink
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)
LAYOUT_PNG := $(LAYOUT_CELLS:%=doc/figures/%.png)

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

# one run draws all three, because the kit's PCells must be made one at a time
$(LAYOUT_GDS) &: $(LAYOUT_CELLS:%=cells/%.spice) tools/layout.py
	$(PYTHON) tools/layout.py $(LAYOUT_CELLS)

# the image script needs the klayout module, which $PYTHON_EXE has
layout-png: $(LAYOUT_PNG)

$(LAYOUT_PNG): doc/figures/%.png: build/gds/%.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $< $@
