CONFIG := signoff/licurve.toml
CROSSED := signoff/crossed.toml

.PHONY: sim test netlists trim-corners crossed curvature startup-codes long crossings

# MAIN JOB
sim:
	signoff sim $(CONFIG) dc --corner tt

# CI
test:
	python3 -m pytest -q
	signoff run $(CONFIG)
	signoff run $(CROSSED)
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

# GENERATED NETLISTS
netlists:
	python3 tools/gen_rmatch.py --r1-units 24 --r2-units 72 --rd-units 116
	python3 tools/gen_trim.py --base-units 114 --output blocks/licurve_trim.spice

# LONGER RUNS
trim-corners:
	signoff sim $(CONFIG) trim --corner tt,slow_cold,fast_hot --samples 0

crossed:
	signoff sim $(CROSSED) trim

curvature:
	python3 tools/curvature_runs.py

startup-codes:
	python3 tools/startup_codes.py

long: trim-corners crossed curvature startup-codes

# CROSSINGS
crossings:
	python3 -m licurve.crossings
