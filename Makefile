# Every Python step, the benches' post scripts among them, runs in the project's own venv, which
# make builds from requirements.txt on first use.
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

$(VENV)/ready: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

.PHONY: venv gmid
venv: $(VENV)/ready

gmid: build/gmid/nmos_27.csv

build/gmid/nmos_27.csv: sizing/gmid.py sizing/spice.py | $(VENV)/ready
	$(PYTHON) -m sizing.gmid --out build/gmid

# Block benches, outside CI: one bench at one corner, every bench at one corner, or every
# bench at the four crossings of the ranges
CROSSINGS := benches/blocks/crossings.toml
BLOCKS := $(basename $(notdir $(wildcard benches/blocks/*.spice)))
CROSSING_CORNERS := ss_cold_high ff_hot_low ss_hot_bcs ff_cold_wcs

block-%: venv
	signoff sim $(CROSSINGS) $* --corner $(or $(CORNER),tt)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff hold blocks crossings layout extract
test: gmid extract unit signoff

# rebuilt every time: it takes a second, and a patched copy of the script must never meet an old GDS
layout: venv
	$(PYTHON) layout/ota.py --out build/gds/ota.gds
	$(PYTHON) layout/bootsw.py --out build/gds/bootsw.gds
	$(PYTHON) layout/fa_caps.py --out build/gds/fa_caps.gds

# the extracted OTA, bootstrapped switch and sampling capacitors, their fingers merged back into
# multi-finger devices, and a report of the OTA's wiring capacitance per side
extract: layout
	signoff extract signoff/ota.toml ota
	$(PYTHON) layout/merge_fingers.py build/extracted/ota.spice build/extracted/ota_merged.spice
	$(PYTHON) layout/symmetry.py build/extracted/ota.spice
	signoff extract signoff/bootsw.toml bootsw
	$(PYTHON) layout/merge_fingers.py build/extracted/bootsw.spice build/extracted/bootsw_merged.spice
	signoff extract signoff/fa_caps.toml fa_caps
	$(PYTHON) layout/merge_fingers.py build/extracted/fa_caps.spice build/extracted/fa_caps_merged.spice

unit: venv
	$(PYTHON) -m pytest -q tests

# Each configuration runs whole, all of them side by side, since the OTA's DRC and LVS run on one
# core while the sample-and-hold's benches fill the rest. Their reports follow one another, then the
# open list, which is printed even when one fails; any failure, or a run that left no status,
# fails the target.
signoff: gmid
	@mkdir -p build/logs; rm -f build/logs/signoff_*; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/logs/signoff_$$name.log 2>&1; \
	    echo $$? > build/logs/signoff_$$name.status ) & done; wait; \
	status=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/signoff_$$name.log; \
	  [ "$$(cat build/logs/signoff_$$name.status 2>/dev/null)" = 0 ] || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

hold: gmid extract
	signoff sim signoff/sha.toml hold --corner tt

blocks: venv
	@set -e; for bench in $(BLOCKS); do \
	  echo "== $$bench"; signoff sim $(CROSSINGS) $$bench --corner $(or $(CORNER),tt); done

crossings: venv
	@set -e; for bench in $(BLOCKS); do for corner in $(CROSSING_CORNERS); do \
	  echo "== $$bench $$corner"; signoff sim $(CROSSINGS) $$bench --corner $$corner; done; done

# Datasheet tables and plots from a finished sign-off run: RUN is the build/signoff folder of a
# clone, COMMIT its commit and ABOUT one line on the run
RUN ?= build/signoff
COMMIT ?= $(shell git -C $(RUN)/../.. rev-parse --short HEAD)
ABOUT ?= signoff run in $(RUN)
PLOTS := held_step loop_gain noise_density model_spectrum trim_curve

.PHONY: datasheet plots
datasheet: venv
	$(PYTHON) doc/datasheet_tables.py $(RUN) --commit "$(COMMIT)" --about "$(ABOUT)"

plots: venv
	@set -e; for plot in $(PLOTS); do \
	  $(PYTHON) doc/plots/$$plot.py $(RUN) --commit "$(COMMIT)" --about "$(ABOUT)"; done
