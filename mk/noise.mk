SIGNOFF ?= signoff

.PHONY: noise

# front end and mirror noise into INT at 100 nA, typical corner
noise: $(LAYOUT_GDS)
	$(SIGNOFF) sim runs/noise.toml frontend_noise --corner typ --out build/noise
