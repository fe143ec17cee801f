# tarpon-gm
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/tarpon.toml
TYPICAL_BENCHES := conv twotone power noise loop biasloop startup dciip3 lnmode

.PHONY: sim test unit signoff crossings clean venv

# Python environment under build/, made on demand. Its bin goes first on PATH, so that signoff's
# post scripts and commands, which call python3 from the project's root, run in it too.
VENV := build/venv
VENV_BIN := $(CURDIR)/$(VENV)/bin
PYTHON := $(VENV)/bin/python3
PYTHON_PACKAGES := numpy pytest
ifeq ($(filter $(VENV_BIN),$(subst :, ,$(PATH))),)
export PATH := $(VENV_BIN):$(PATH)
endif

venv: $(VENV)/ready

# A distribution's python3 refuses pip installs of its own (PEP 668), so we install into the venv only.
$(VENV)/ready:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet $(PYTHON_PACKAGES)
	touch $@

unit extract placement records-signoff datasheet-table plots battery-wiring mixer-wiring noise-fold-check: venv

# whole circuit at the typical corner with nominal devices, one job a bench on every core;
# the mismatch samples are left to the sign-off run
SIM_JOBS ?= $(shell nproc)
SIM_DIR := build/sim

sim:
	@rm -rf $(SIM_DIR)
	@mkdir -p $(SIM_DIR)
	@$(MAKE) --no-print-directory -k -j $(SIM_JOBS) $(TYPICAL_BENCHES:%=$(SIM_DIR)/%.log) || touch $(SIM_DIR)/failed
	@header=; \
	for bench in $(TYPICAL_BENCHES); do \
		table=$(SIM_DIR)/$$bench/spec/table.md; \
		[ -f $$table ] || continue; \
		[ -n "$$header" ] || { echo; head -n 2 $$table; header=1; }; \
		tail -n +3 $$table; \
	done
	@for bench in $(TYPICAL_BENCHES); do \
		[ ! -f $(SIM_DIR)/$$bench.failed ] || echo "$$bench failed, see $(SIM_DIR)/$$bench.log"; \
		[ -f $(SIM_DIR)/$$bench/spec/table.md ] || { echo "$$bench left no table"; touch $(SIM_DIR)/failed; }; \
	done
	@[ ! -f $(SIM_DIR)/failed ]

$(SIM_DIR)/%.log:
	@echo "$* at tt"
	@$(SIGNOFF) sim $(CONFIG) $* --corner tt --samples 0 -j 1 --out $(SIM_DIR)/$* > $@ 2>&1 \
		|| { touch $(SIM_DIR)/$*.failed; exit 1; }

# each block's shortest bench at the crossings of the supply and temperature ranges, outside CI
CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS_BENCHES := conv startup loop biasloop
CROSSINGS_DIR := build/crossings
CROSSINGS_CORNERS = $(shell python3 crossings/record.py corners $(CROSSINGS_CONFIG))

crossings:
	@rm -rf $(CROSSINGS_DIR)
	@mkdir -p $(CROSSINGS_DIR)
	@[ -n "$(CROSSINGS_CORNERS)" ] || { echo "no crossing corners in $(CROSSINGS_CONFIG)"; exit 1; }
	@$(MAKE) --no-print-directory -k -j $(SIM_JOBS) \
		$(foreach bench,$(CROSSINGS_BENCHES),$(CROSSINGS_CORNERS:%=$(CROSSINGS_DIR)/$(bench)/%.log)) \
		|| touch $(CROSSINGS_DIR)/failed
	python3 crossings/record.py write --config $(CROSSINGS_CONFIG) --runs $(CROSSINGS_DIR) \
		--benches "$(CROSSINGS_BENCHES)" --output doc/crossings.rst
	@[ ! -f $(CROSSINGS_DIR)/failed ]

$(CROSSINGS_DIR)/%.log:
	@mkdir -p $(@D)
	@echo "$(*D) at $(*F)"
	@$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(*D) --corner $(*F) --samples 0 -j 1 --out $(CROSSINGS_DIR)/$* > $@ 2>&1 \
		|| { echo "$(*D) at $(*F) missed a row or failed, see $@"; exit 1; }

# what CI runs
test: unit signoff

# the placement test reads the array that this run draws
unit: layout
	$(PYTHON) -m pytest -q tests crossings

# every configuration under signoff/, the drawn blocks first
signoff: extract
	@status=0; \
	for config in signoff/lnta_core.toml signoff/mixer_4ph.toml $(CONFIG); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build

# drawn core and mixer (Magic with the kit's device generators) and their pictures
.PHONY: layout mixer-layout placement layout-png extract tone-spacing
layout: mixer-layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lnta_core.tcl </dev/null

mixer-layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/mixer_4ph.tcl </dev/null

# A and B centroids of the core's half-slice array at every width code, and the centroid of each
# mixer switch, which LVS cannot see
placement: layout
	python3 layout/placement.py build/layout/lnta_core_places.txt
	python3 layout/mixer_placement.py build/layout/mixer_4ph_places.txt

# the battery at the tone difference, at the worst corner of PIIP3, outside CI
tone-spacing: extract
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) twotone_close --corner ss_hot --samples 0 --out build/tone-spacing/close
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) blocker --corner ss_hot --samples 0 --out build/tone-spacing/wide

# Magic's extractions with their fingers merged, which the whole-circuit benches simulate
extract: layout
	$(SIGNOFF) extract layout/extract.toml lnta_core
	python3 layout/merge_fingers.py build/extracted/lnta_core.spice build/layout/lnta_core.pex.spice
	$(SIGNOFF) extract layout/extract_mixer.toml mixer_4ph
	python3 layout/merge_fingers.py build/extracted/mixer_4ph.spice build/layout/mixer_4ph.pex.spice

sim crossings: extract

layout-png: layout
	klayout -zz -r layout/png.py

# Battery wiring resistance from Magic's RC extraction of this layout and of BASELINE's, and the
# matched nets' capacitance from CI's extraction, as records in doc/records, outside CI. Each
# RC extraction through signoff takes about a minute, and each of the split's own about 16 s.
.PHONY: battery-wiring matched-nets
BASELINE ?= d0f9c34
WIRING_DIR := build/battery-wiring
COMMIT = $(shell git describe --always --dirty --abbrev=7)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KIT_TECH := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech

# this layout's split by layer: a copy of the kit's technology file as it is, then copies with
# the poly contacts, mcon and li cumulatively at a thousandth of their resistance
WIRING_VARIANTS := full contacts mcon li

battery-wiring: layout
	rm -rf $(WIRING_DIR)
	mkdir -p $(WIRING_DIR)/baseline
	git archive $(BASELINE) | tar -x -C $(WIRING_DIR)/baseline
	$(MAKE) --no-print-directory -C $(WIRING_DIR)/baseline layout
	sed 's/^schematic = .*/&\nparasitics = "rc"/' layout/extract.toml > $(WIRING_DIR)/extract_rc.toml
	cd $(WIRING_DIR)/baseline && $(SIGNOFF) extract ../extract_rc.toml lnta_core -j 1 --out ../log_baseline --to ../baseline_rc
	$(SIGNOFF) extract $(WIRING_DIR)/extract_rc.toml lnta_core -j 1 --out $(WIRING_DIR)/log --to $(WIRING_DIR)/rc
	python3 layout/wiring_tech.py $(KIT_TECH) $(WIRING_DIR)/tech
	for variant in $(WIRING_VARIANTS); do \
		echo "RC extraction with $(WIRING_DIR)/tech/$$variant"; \
		WIRING_TECH=$(WIRING_DIR)/tech/$$variant/sky130A.tech WIRING_GDS=build/layout/lnta_core.gds \
		WIRING_OUT=$(WIRING_DIR)/$$variant magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/wiring_extract.tcl \
			</dev/null > $(WIRING_DIR)/$$variant.log 2>&1 \
			|| { echo "RC extraction with $$variant failed, see $(WIRING_DIR)/$$variant.log"; exit 1; }; \
	done
	python3 layout/battery_wiring.py doc/records/battery_wiring.csv --command "make battery-wiring" \
		--layout before $(BASELINE) $(WIRING_DIR)/baseline_rc/lnta_core.spice \
		--layout after $(COMMIT) $(WIRING_DIR)/rc/lnta_core.spice \
		--split after $(WIRING_VARIANTS:%=$(WIRING_DIR)/%/lnta_core.spice)

# Wire resistance from each mixer output to each baseband pin through its switch, from one Magic
# RC extraction of the drawn mixer (about 20 s), as a record in doc/records, outside CI
.PHONY: mixer-wiring
MIXER_WIRING_DIR := build/mixer-wiring

mixer-wiring: mixer-layout
	rm -rf $(MIXER_WIRING_DIR)
	mkdir -p $(MIXER_WIRING_DIR)
	sed 's/^schematic = .*/&\nparasitics = "rc"/' layout/extract_mixer.toml > $(MIXER_WIRING_DIR)/extract_rc.toml
	$(SIGNOFF) extract $(MIXER_WIRING_DIR)/extract_rc.toml mixer_4ph -j 1 --out $(MIXER_WIRING_DIR)/log --to $(MIXER_WIRING_DIR)/rc
	python3 layout/mixer_wiring.py $(MIXER_WIRING_DIR)/rc/mixer_4ph.spice doc/records/mixer_wiring.csv \
		--commit $(COMMIT) --command "make mixer-wiring"

matched-nets: extract
	python3 layout/matched_nets.py build/layout/lnta_core.pex.spice doc/records/matched_nets.csv \
		--commit $(COMMIT) --command "make matched-nets"

# real-number model records at every corner, outside CI: PIIP3 across the band, close in and
# against input power, joined into doc/records
.PHONY: records
RECORDS_CONFIG := model/records.toml
RECORDS_DIR := build/records
RECORDS_CORNERS := tt ss_hot ss_cold ff_cold fs_hot

records: extract
	@rm -rf $(RECORDS_DIR)
	@mkdir -p $(RECORDS_DIR)
	@$(MAKE) --no-print-directory -k -j $(SIM_JOBS) $(RECORDS_CORNERS:%=$(RECORDS_DIR)/%.log) || touch $(RECORDS_DIR)/failed
	@[ ! -f $(RECORDS_DIR)/failed ]
	python3 model/bench.py collect $(RECORDS_DIR) doc/records --source "commit $(COMMIT)"

$(RECORDS_DIR)/%.log:
	@echo "records at $*"
	@$(SIGNOFF) sim $(RECORDS_CONFIG) records --corner $* --samples 0 -j 1 --out $(RECORDS_DIR)/$* > $@ 2>&1 \
		|| { echo "records at $* failed, see $@"; exit 1; }

# datasheet records from the last whole sign-off run, its table and its plots (plots need matplotlib)
.PHONY: records-signoff datasheet-table plots mixer-drawn
records-signoff:
	python3 doc/records.py signoff build/signoff --source "commit $(COMMIT)"

# rows of the last CI run before the mixer was drawn (dac2117, its values record as committed at
# 7d111ef) against the values record made by records-signoff now
MIXER_SCHEMATIC_RECORDS ?= 7d111ef
mixer-drawn: venv
	mkdir -p build
	git show $(MIXER_SCHEMATIC_RECORDS):doc/records/signoff_values.csv > build/signoff_values_$(MIXER_SCHEMATIC_RECORDS).csv
	python3 doc/records.py drawn build/signoff_values_$(MIXER_SCHEMATIC_RECORDS).csv doc/records/signoff_values.csv \
		--source "commit $(COMMIT)"

datasheet-table:
	python3 doc/datasheet_table.py

plots:
	python3 doc/plots.py

# one close-in point on the transistors (tones 0.5 and 0.7 MHz above a 300 MHz LO, at tt, about
# 40 CPU-minutes) beside the model, outside CI, recorded in doc/records/closein_check.csv
.PHONY: closein-check
CLOSEIN_DIR := build/closein

closein-check: extract
	@rm -rf $(CLOSEIN_DIR)
	@mkdir -p $(CLOSEIN_DIR)
	@$(MAKE) --no-print-directory -k -j 2 $(CLOSEIN_DIR)/transistors.log $(CLOSEIN_DIR)/model.log
	python3 model/bench.py check $(CLOSEIN_DIR)/transistors/spec/closein/tt/post.log \
		$(CLOSEIN_DIR)/model/spec/closein_model/tt/command.log doc/records/closein_check.csv --source "commit $(COMMIT)"

$(CLOSEIN_DIR)/transistors.log:
	$(SIGNOFF) sim model/closein.toml closein --corner tt --samples 0 -j 1 --out $(CLOSEIN_DIR)/transistors > $@ 2>&1

$(CLOSEIN_DIR)/model.log:
	$(SIGNOFF) sim $(RECORDS_CONFIG) closein_model --corner tt --samples 0 -j 1 --out $(CLOSEIN_DIR)/model > $@ 2>&1

# the two-tone at 4 and 2 ps steps at every corner, outside CI, recorded in doc/records/step_check.csv
.PHONY: step-check
STEP_DIR := build/step
STEP_CORNERS := tt ss_hot ss_cold ff_cold fs_hot

step-check: extract
	@rm -rf $(STEP_DIR)
	@mkdir -p $(STEP_DIR)
	@$(MAKE) --no-print-directory -k -j $(SIM_JOBS) $(STEP_CORNERS:%=$(STEP_DIR)/4ps/%.log) $(STEP_CORNERS:%=$(STEP_DIR)/2ps/%.log) \
		|| touch $(STEP_DIR)/failed
	python3 doc/records.py step $(STEP_DIR) --source "commit $(COMMIT)"
	@[ ! -f $(STEP_DIR)/failed ]

$(STEP_DIR)/4ps/%.log:
	@mkdir -p $(@D)
	$(SIGNOFF) sim $(CONFIG) twotone --corner $* --samples 0 -j 1 --out $(STEP_DIR)/4ps/$* > $@ 2>&1

$(STEP_DIR)/2ps/%.log:
	@mkdir -p $(@D)
	$(SIGNOFF) sim benches/step.toml twotone_fine --corner $* --samples 0 -j 1 --out $(STEP_DIR)/2ps/$* > $@ 2>&1

# every transient bench with and without KLU at each corner where its rows are judged, outside CI,
# recorded in doc/records/klu_check.csv; the runs without it are made in a copy of the committed
# tree with its '.options klu' lines taken out
.PHONY: klu-check
KLU_DIR := build/klu
KLU_CONFIG := benches/step.toml
KLU_CORNERS := tt ss_hot ss_cold ff_cold fs_hot
KLU_RUNS := blocker/ss_cold $(foreach bench,twotone_deck conv startup,$(KLU_CORNERS:%=$(bench)/%)) power/tt
KLU_RECORD := doc/records/klu_check.csv

klu-check: extract
	@rm -rf $(KLU_DIR)
	@mkdir -p $(KLU_DIR)/tree/build
	git archive HEAD | tar -x -C $(KLU_DIR)/tree
	grep -rl '^\.options klu' $(KLU_DIR)/tree/benches | xargs sed -i '/^\.options klu/d'
	! grep -rqi '^\.options.*klu' $(KLU_DIR)/tree
	cp -r build/layout $(KLU_DIR)/tree/build/
	@$(MAKE) --no-print-directory -k -j $(SIM_JOBS) $(foreach run,$(KLU_RUNS),$(KLU_DIR)/klu/$(run).log $(KLU_DIR)/sparse/$(run).log) \
		|| touch $(KLU_DIR)/failed
	python3 doc/klu_check.py $(KLU_DIR) $(KLU_RUNS) --output $(KLU_RECORD) --source "commit $(COMMIT)"
	@[ ! -f $(KLU_DIR)/failed ]

$(KLU_DIR)/klu/%.log:
	@mkdir -p $(@D)
	/usr/bin/time -f "%U %S" -o $(KLU_DIR)/klu/$*.time \
		$(SIGNOFF) sim $(KLU_CONFIG) $(*D) --corner $(*F) --samples 0 -j 1 --out $(KLU_DIR)/klu/$* > $@ 2>&1

$(KLU_DIR)/sparse/%.log:
	@mkdir -p $(@D)
	cd $(KLU_DIR)/tree && /usr/bin/time -f "%U %S" -o ../sparse/$*.time \
		$(SIGNOFF) sim $(KLU_CONFIG) $(*D) --corner $(*F) --samples 0 -j 1 --out ../sparse/$* > ../sparse/$*.log 2>&1

# conv alone with and without KLU at every corner, for its noise analysis that follows the KLU
# transient, outside CI, recorded in doc/records/noise_klu_check.csv
.PHONY: noise-klu-check
noise-klu-check:
	@$(MAKE) --no-print-directory klu-check KLU_RUNS="$(KLU_CORNERS:%=conv/%)" KLU_RECORD=doc/records/noise_klu_check.csv

# the running mixer's fold checked once at tt on the schematic views, outside CI: a 4 us
# running-LO transient with seeded noise sources in series with Rn and Rp (about an hour of
# CPU) beside conv's Gc, recorded in doc/records/noise_fold_check.csv
.PHONY: noise-fold-check
NOISE_FOLD_DIR := build/noise-fold

noise-fold-check:
	@rm -rf $(NOISE_FOLD_DIR)
	@mkdir -p $(NOISE_FOLD_DIR)
	@$(MAKE) --no-print-directory -k -j 2 $(NOISE_FOLD_DIR)/conv.log $(NOISE_FOLD_DIR)/check.log
	python3 benches/noise_fold_check.py record $(NOISE_FOLD_DIR)/check/spec/noise_fold/tt/command.log \
		$(NOISE_FOLD_DIR)/conv/spec/conv/tt/post.log doc/records/noise_fold_check.csv \
		--command "make noise-fold-check" --source "commit $(COMMIT)"

$(NOISE_FOLD_DIR)/conv.log:
	$(SIGNOFF) sim $(CONFIG) conv --corner tt --schematic --samples 0 -j 1 --out $(NOISE_FOLD_DIR)/conv > $@ 2>&1

$(NOISE_FOLD_DIR)/check.log:
	$(SIGNOFF) sim benches/noise_fold.toml noise_fold --corner tt --schematic --samples 0 -j 1 --out $(NOISE_FOLD_DIR)/check > $@ 2>&1
