# reengageclamp: build, benches and tests.
#   make cycle   the main job: the whole macro through a 1 A pulse on a 29 mA-limited rail at the typical corner
#   make test    the tests: pytest on the project's Python, then the whole sign-off, the drawn core's sign-off and the
#                pending list
PYTHON ?= build/venv/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/reengageclamp.toml
JOBS ?= $(shell nproc)

.PHONY: venv cycle test pytest signoff pending tables bench clean gds extracted core layout-png results model \
	model-fit sweep train hbm curves datasheet

venv: build/venv/.done
build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The behavioural model, compiled with OpenVAF (never committed); the sign-off loads it ([spice] osdi) and the model
# bench (model/fit.py) fits its parameters at each corner
model: build/model/reengageclamp.osdi
build/model/reengageclamp.osdi: model/reengageclamp.va
	mkdir -p build/model
	openvaf model/reengageclamp.va -o $@

# The long records (recorded in docs/records/, gating nothing): the model bench at tt (its fit, the drawn blocks
# extracted), then the record on the model with those parameters
MODEL_FIT := build/records/fit
model-fit: extracted model
	$(SIGNOFF) sim $(CONFIG) model --corner tt --at pd=0 --out $(MODEL_FIT)
sweep train hbm curves: model-fit
	$(PYTHON) model/records.py $@ $$(dirname $$(ls $(MODEL_FIT)/spec/model/*/params.json | head -1))

# The core's layout: one GDS a drawn block, build/gds/{cell}.gds (never committed)
gds: build/venv/.done
	$(PYTHON) layout/core.py --out build/gds

# The drawn core's picture (generated): docs/core_layout.png, every drawn block at one scale
layout-png: gds
	$(PYTHON) layout/plot.py --gds build/gds --out docs/core_layout.png

# The held diode's extraction as signed off: Magic's, with the schematic's rs_int=0 on the diode (generated, never
# committed; the sign-off checks it against the schematic and Magic's capacitance)
extracted: gds
	$(SIGNOFF) extract signoff/core.toml -D heldnet= held_diode
	$(PYTHON) layout/held_extraction.py build/extracted/held_diode.spice build/own/held_diode.spice

# The drawn core's sign-off (DRC, LVS, extraction and each drawn block's row at every corner)
core: extracted
	$(SIGNOFF) run signoff/core.toml -j $(JOBS)

# The main job: prints recover_us, peak_v, vh_max_v and the clamp's largest current at tt, pd = 0 and 1. It builds
# what it simulates first (the drawn blocks' GDS and the held diode's extraction), so it runs on a fresh clone.
cycle: extracted model
	$(SIGNOFF) sim $(CONFIG) cycle --corner tt --out build/signoff/cycle

# One bench at one corner while designing: make bench BENCH=holding CORNER=ss_cold
BENCH ?= cycle
CORNER ?= tt
bench: extracted model
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/signoff/bench-$(BENCH)

test: pytest signoff core pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: extracted model
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

pending:
	@echo "signoff/pending (what is not met or not built yet):"
	@cat signoff/pending

# The README's tables of results (generated between its markers) from the last whole runs of make signoff and make core
results:
	$(PYTHON) docs/results.py $(CONFIG) build/signoff/reengageclamp README.md
	$(PYTHON) docs/results.py signoff/core.toml build/signoff/core README.md

# The datasheet's tables and standby plot (generated between its markers) from the last whole runs of make signoff
# and make core
datasheet:
	$(PYTHON) docs/datasheet.py build/signoff/reengageclamp build/signoff/core docs/datasheet.md

# Regenerate the sizing tables (generated files, committed with their generators)
tables:
	$(PYTHON) sizing/gmid.py build
	$(PYTHON) sizing/delay.py build
	$(PYTHON) sizing/mismatch.py build

clean:
	rm -rf build
