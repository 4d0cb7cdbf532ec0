# ==========================================================================
# Makefile  sulvo build, test and sign-off steps
# ==========================================================================

KIT      ?= sky130
STAGES   ?= 13
CONFIG   ?= adc_clock
PYTHON   ?= python3
VENV     := .venv
PY       := $(VENV)/bin/python
# the source tree goes first so that a patched copy of the project runs its own code
RUN      := PYTHONPATH=$(CURDIR) $(PY)
SIGNOFF  := signoff/$(CONFIG)_$(subst ihp-,,$(KIT))
OUT      := build/$(CONFIG)

.PHONY: setup ring test signoff signoff-ci osc crosscheck datasheet clean

setup: $(VENV)/installed

$(VENV)/installed:
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test,doc]'
	touch $@

ring: setup
	$(RUN) -m sulvo ring --kit $(KIT) --stages $(STAGES) --config $(CONFIG) --out $(OUT)

test: setup
	$(RUN) -m pytest -q

signoff: ring
	signoff run $(SIGNOFF).toml

signoff-ci: ring
	signoff run $(SIGNOFF)_ci.toml

osc: ring
	signoff extract $(SIGNOFF)_ci.toml ring_core starved_stage
	$(RUN) -m sulvo.osc --kit $(KIT) --config $(CONFIG) --netlist build/extracted/ring_core.spice \
		--stage build/extracted/starved_stage.spice --run build/osc

# a second reading of range_high at tt 27 C from a plain transient, after signoff-ci
crosscheck: setup
	signoff extract $(SIGNOFF)_ci.toml adc_clock
	$(RUN) -m sulvo.crosscheck --values build/signoff/$(CONFIG)_$(subst ihp-,,$(KIT))_ci/spec/values.csv \
		--netlist build/extracted/adc_clock.spice --kit $(KIT) --run build/crosscheck

# RUN_DIR names the finished signoff run folder that the datasheet is written from
datasheet: setup
	$(RUN) -m sulvo.datasheet --kit $(KIT) --run $(or $(RUN_DIR),build/signoff/$(CONFIG)_$(subst ihp-,,$(KIT))_ci) \
		--out doc/datasheet-$(subst ihp-,,$(KIT)).md

clean:
	rm -rf build
