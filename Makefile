CONFIG := signoff/licurve.toml
CROSSED := signoff/crossed.toml
DRAWN := licurve_pnp licurve_rmatch licurve_inpair

MODEL := build/licurve.osdi

.PHONY: deps sim test model layout extracted layout-plots netlists divider-law trim-corners crossed curvature startup-codes startup-crossings long crossings model-sweeps area datasheet-data datasheet-plots

# PYTHON PACKAGES
deps:
	python3 -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

# MAIN JOB
sim: deps extracted
	signoff sim $(CONFIG) dc --corner tt

# CI
test: deps extracted model
	python3 -m pytest -q
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done
	signoff run $(CONFIG)
	signoff run $(CROSSED)
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

# VERILOG-A MODEL
model: $(MODEL)

$(MODEL): model/licurve.va
	mkdir -p build
	openvaf $< -o $@

# LAYOUT
layout:
	python3 tools/layout.py

extracted: layout
	for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done

layout-plots: layout
	python3 tools/layout_plots.py

area: layout
	python3 tools/area_estimate.py

# GENERATED NETLISTS
netlists:
	python3 tools/gen_rmatch.py --r1-units 24 --r1-parallel 2 --r2-units 41 --r2-tail-um 31 --rd-units 215
	python3 tools/gen_trim.py --base-units 136 --step-units 27 --base-tail-um 1.072

divider-law: extracted
	python3 tools/divider_law.py

# LONGER RUNS
trim-corners: extracted
	signoff sim $(CONFIG) trim --corner tt,slow_cold,fast_hot --samples 0

crossed: extracted
	signoff sim $(CROSSED) trim

curvature:
	python3 tools/curvature_runs.py

startup-codes: extracted
	python3 tools/startup_codes.py

startup-crossings: extracted
	python3 tools/startup_crossings.py

long: trim-corners crossed curvature startup-codes startup-crossings

model-sweeps: extracted model
	python3 tools/model_sweeps.py

# CROSSINGS
crossings: extracted
	python3 -m licurve.crossings

# DATASHEET CURVES
datasheet-data: extracted
	python3 tools/datasheet_data.py

datasheet-plots:
	python3 tools/datasheet_plots.py
