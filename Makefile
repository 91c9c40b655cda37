CONFIG := signoff/licurve.toml
CROSSED := signoff/crossed.toml

.PHONY: deps sim test netlists divider-law trim-corners crossed curvature startup-codes long crossings

# PYTHON PACKAGES
deps:
	python3 -m pip install --quiet --disable-pip-version-check numpy pytest

# MAIN JOB
sim: deps
	signoff sim $(CONFIG) dc --corner tt

# CI
test: deps
	python3 -m pytest -q
	signoff run $(CONFIG)
	signoff run $(CROSSED)
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

# GENERATED NETLISTS
netlists:
	python3 tools/gen_rmatch.py --r1-units 24 --r1-parallel 2 --r2-units 41 --r2-tail-um 31 --rd-units 215
	python3 tools/gen_trim.py --base-units 136 --step-units 27 --base-tail-um 1.072

divider-law:
	python3 tools/divider_law.py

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
