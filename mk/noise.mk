SIGNOFF ?= signoff

.PHONY: noise

# front end and mirror noise into INT at 100 nA, with each device's share, at every corner
noise: $(LAYOUT_GDS)
	$(SIGNOFF) sim runs/noise.toml frontend_noise --corner typ,slow,fast --out build/noise
