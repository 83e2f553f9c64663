PYTHON ?= python3

.PHONY: gmid
gmid: build/gmid/nmos_27.csv

build/gmid/nmos_27.csv: sizing/gmid.py sizing/spice.py
	$(PYTHON) -m sizing.gmid --out build/gmid

block-%: gmid
	$(PYTHON) -m sizing.sim benches/blocks/$*.spice --corner $(or $(CORNER),tt)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff hold blocks layout extract
test: gmid extract unit signoff

# rebuilt every time: it takes a second, and a patched copy of the script must never meet an old GDS
layout:
	$(PYTHON) layout/ota.py --out build/gds/ota.gds

# the extracted OTA that sha.toml simulates, its fingers merged back into multi-finger devices
extract: layout
	signoff extract signoff/ota.toml ota
	$(PYTHON) layout/merge_fingers.py build/extracted/ota.spice build/extracted/ota_merged.spice

unit:
	$(PYTHON) -m pytest -q tests

# Each configuration runs whole; the open list is printed even when one fails, and any
# failure fails the target.
signoff: gmid
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

hold: gmid extract
	signoff sim signoff/sha.toml hold --corner tt

blocks: gmid
	@set -e; for deck in benches/blocks/*.spice; do \
	  name=$$(basename $$deck .spice); echo "== $$name"; \
	  $(PYTHON) -m sizing.sim $$deck --corner $(or $(CORNER),tt); done
