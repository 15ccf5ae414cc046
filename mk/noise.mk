SIGNOFF ?= signoff

.PHONY: noise

# front end and mirror noise into INT at 100 nA, typical corner
noise:
	$(SIGNOFF) sim runs/noise.toml frontend_noise --corner typ --out build/noise
