# ==========================================================================
# Makefile  sulvo build, test and sign-off steps
# ==========================================================================

KIT        ?= sky130
STAGES     ?= 13
CONFIG     ?= adc_clock
PYTHON     ?= python3
VENV       := .venv
PY         := $(VENV)/bin/python
# the source tree goes first so that a patched copy of the project runs its own code
RUN        := PYTHONPATH=$(CURDIR) $(PY)
SIGNOFF    := signoff/$(CONFIG)_$(subst ihp-,,$(KIT))
OUT        := build/$(CONFIG)
PRIMS      := build/prims
OUTPUT_RUN := build/signoff/$(CONFIG)_$(subst ihp-,,$(KIT))_ci_output
MIRROR     := mirror_nfet_1x4_w4000_l4000_d2_ring
MIRROR_P   := mirror_pfet_1x4_w4000_l4000_d2_ring
RC_RUN     := build/rc
RC_CORNERS := ss_m40,ss_125,ff_m40,ff_125
RC_COMMIT  := $(shell git describe --always --dirty --abbrev=7 2>/dev/null)
MISMATCH   := build/mismatch
TERMS_RUN  := build/pushing-terms
TERMS_AT   := ss_m40,tt_27,ff_125
CANDIDATES := base,mp_hvt,l250,mp_hvt_ln300,rail_1v6_ideal,rail_1v7_ideal,rail_1v7_track,rail_1v6_ideal_vi150,rail_1v7_ideal_vi150,rail_1v7_ideal_inv150,rail_1v7_ideal_inv200

.PHONY: setup ring prims guard-check test signoff signoff-ci signoff-prims mirror-check osc crosscheck supply-check output datasheet output-check points rc mismatch-budget pushing-terms pushing-candidates clean

setup: $(VENV)/installed

$(VENV)/installed:
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test,doc]'
	touch $@

ring: setup
	$(RUN) -m sulvo ring --kit $(KIT) --stages $(STAGES) --config $(CONFIG) --out $(OUT)

# the primitives that prims_KIT signs off: the 1:4 mirror in each polarity and the ABBA pair
prims: setup
	rm -rf $(PRIMS)
	$(RUN) -m sulvo prim mirror --kit $(KIT) --ratio 1:4 --dummies 2 --guard ring --out $(PRIMS)
	$(RUN) -m sulvo prim mirror --kit $(KIT) --device pfet --ratio 1:4 --dummies 2 --guard ring --out $(PRIMS)
	$(RUN) -m sulvo prim pair --kit $(KIT) --w 2 --l 0.15 --centroid ABBA --out $(PRIMS)

# the own guard-ring check on the ringed mirrors and on the block
guard-check: prims ring
	$(RUN) -m sulvo check guard-ring $(PRIMS)/$(MIRROR).gds --cell $(MIRROR) --kit $(KIT)
	$(RUN) -m sulvo check guard-ring $(PRIMS)/$(MIRROR_P).gds --cell $(MIRROR_P) --kit $(KIT)
	$(RUN) -m sulvo check guard-ring $(OUT)/adc_clock.gds --cell adc_clock --kit $(KIT)

test: setup
	$(RUN) -m pytest -q

# both configurations run even when the first fails, and either failing fails the target
signoff: ring guard-check
	status=0; \
	signoff run $(SIGNOFF).toml || status=1; \
	signoff run signoff/prims_$(subst ihp-,,$(KIT)).toml || status=1; \
	exit $$status

signoff-ci: ring
	signoff run $(SIGNOFF)_ci.toml

signoff-prims: guard-check
	signoff run signoff/prims_$(subst ihp-,,$(KIT)).toml

osc: ring
	signoff extract $(SIGNOFF)_ci.toml ring_core starved_stage
	$(RUN) -m sulvo.readings.osc --kit $(KIT) --config $(CONFIG) --netlist build/extracted/ring_core.spice \
		--stage build/extracted/starved_stage.spice --run build/osc

# a second reading of range_high at tt 27 C from a plain transient, after signoff-ci
crosscheck: setup
	signoff extract $(SIGNOFF)_ci.toml adc_clock
	$(RUN) -m sulvo.readings.crosscheck --values build/signoff/$(CONFIG)_$(subst ihp-,,$(KIT))_ci/spec/values.csv \
		--netlist build/extracted/adc_clock.spice --kit $(KIT) --run build/crosscheck

# a second reading of mirror_ratio at tt 27 C from a plain operating point, after signoff-prims
mirror-check: setup
	$(RUN) -m sulvo.readings.mirror_check --values build/signoff/prims_$(subst ihp-,,$(KIT))/spec/values.csv \
		--netlist views/$(subst ihp-,,$(KIT))/prims/$(MIRROR).spice --kit $(KIT) --run build/mirror_check

# supply current at tt 27 C read again by hand, and f at the push bench's
# supply steps read again from plain transients of the extracted block
supply-check: setup
	signoff extract $(SIGNOFF)_ci.toml adc_clock
	$(RUN) -m sulvo.readings.supply_check power --kit $(KIT) --run build/signoff/$(CONFIG)_$(subst ihp-,,$(KIT))_ci \
		--out build/supply_check
	$(RUN) -m sulvo.readings.supply_check push --kit $(KIT) --run build/signoff/$(CONFIG)_$(subst ihp-,,$(KIT))_ci \
		--netlist build/extracted/adc_clock.spice --out build/supply_check

# the clock output at the short form's corners; signoff run leaves out the
# output testbench, as no row names it, so signoff sim runs it
output: ring
	signoff sim $(SIGNOFF)_ci.toml output -j $(or $(JOBS),2) --out $(OUTPUT_RUN)

# RUN_DIR names the finished signoff run folder that the datasheet is written from
datasheet: output
	$(RUN) -m sulvo.documents.datasheet --kit $(KIT) --run $(or $(RUN_DIR),build/signoff/$(CONFIG)_$(subst ihp-,,$(KIT))_ci) \
		--output $(OUTPUT_RUN) --out doc/datasheet-$(subst ihp-,,$(KIT)).md

# second readings of the clock output, the tuning curve's Kvco and its supply current, after signoff-ci
output-check: output
	$(RUN) -m sulvo.readings.output_check --kit $(KIT) --run build/signoff/$(CONFIG)_$(subst ihp-,,$(KIT))_ci \
		--output $(OUTPUT_RUN) --schematic views/$(subst ihp-,,$(KIT)) \
		--work build/output_check

# searches the 200 MHz VCTRL of each corner again and keeps it in benches/mc.sp, with JOBS cores
points: ring
	$(RUN) -m sulvo.bench.points --config $(SIGNOFF).toml --deck benches/mc.sp --out build/points --calibrate \
		--jobs $(or $(JOBS),1)

# range and power at the extreme corners on the rc and the capacitance-only
# extraction of one build, with JOBS cores. signoff sim exits 1 when a row
# misses its limit as well as when a run fails, so exit 1 goes on to the
# study, which fails on every figure that a failed run did not leave.
rc: ring
	signoff sim -D parasitics=rc $(SIGNOFF).toml range power --corner $(RC_CORNERS) -j $(or $(JOBS),2) \
		--out $(RC_RUN)/rc || test $$? -eq 1
	signoff sim $(SIGNOFF).toml range power --corner $(RC_CORNERS) -j $(or $(JOBS),2) \
		--out $(RC_RUN)/c || test $$? -eq 1
	$(RUN) -m sulvo.studies.rc --kit $(KIT) --c $(RC_RUN)/c --rc $(RC_RUN)/rc --corners $(RC_CORNERS) \
		--command "make rc KIT=$(KIT) JOBS=$(or $(JOBS),2)" --commit $(RC_COMMIT) --out doc/rc-$(subst ihp-,,$(KIT)).csv

# the mismatch budget by device group at tt_27 and at the worst corner of a
# full mc run, with JOBS cores. signoff sim exits non-zero while the mismatch
# row is open, so the mc run is judged by the values it leaves instead.
mismatch-budget: ring
	-signoff sim $(SIGNOFF).toml mc -j $(or $(JOBS),2) --out $(MISMATCH)/mc
	corners=$$($(RUN) -m sulvo.studies.mismatch_doc corners --mc $(MISMATCH)/mc --config $(SIGNOFF).toml) && \
	signoff sim $(SIGNOFF).toml budget --corner $$corners -j $(or $(JOBS),2) --out $(MISMATCH)/budget
	$(RUN) -m sulvo.studies.mismatch_doc write --mc $(MISMATCH)/mc --budget $(MISMATCH)/budget \
		--config $(SIGNOFF).toml --command "make mismatch-budget KIT=$(KIT) JOBS=$(or $(JOBS),2)" \
		--out doc/mismatch-$(subst ihp-,,$(KIT)).md

# the pushing split into the terms of one stage's edges at three corners, with
# the push bench of the same build to check it against, then the terms
# section of doc/pushing-KIT.md. signoff sim exits non-zero while the pushing
# row is open, so the push run is judged by the values it leaves instead.
pushing-terms: ring
	-signoff sim $(SIGNOFF).toml push --corner $(TERMS_AT) -j $(or $(JOBS),2) --out $(TERMS_RUN)/push
	signoff sim $(SIGNOFF).toml edges --corner $(TERMS_AT) -j $(or $(JOBS),2) --out $(TERMS_RUN)/edges
	$(RUN) -m sulvo.studies.edges_doc --edges $(TERMS_RUN)/edges --push $(TERMS_RUN)/push --corners $(TERMS_AT) \
		--command "make pushing-terms KIT=$(KIT) JOBS=$(or $(JOBS),2)" --doc doc/pushing-$(subst ihp-,,$(KIT)).md

# candidate circuit changes of the pushing study, measured by the range, push
# and power benches of the CI run (signoff-ci first) on edited copies of its
# extracted block, then their section of doc/pushing-KIT.md
pushing-candidates: setup
	$(RUN) -m sulvo.studies.variants --run build/signoff/$(CONFIG)_$(subst ihp-,,$(KIT))_ci --variants $(CANDIDATES) \
		--corners tt_27,ss_m40,ss_125,ff_m40,ff_125 --jobs $(or $(JOBS),2) --out build/variants \
		--doc doc/pushing-$(subst ihp-,,$(KIT)).md --command "make pushing-candidates KIT=$(KIT) JOBS=$(or $(JOBS),2)"

clean:
	rm -rf build
