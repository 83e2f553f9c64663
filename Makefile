PYTHON ?= python3

.PHONY: gmid
gmid: build/gmid/nmos_27.csv

build/gmid/nmos_27.csv: sizing/gmid.py sizing/spice.py
	$(PYTHON) -m sizing.gmid --out build/gmid

block-%: gmid
	$(PYTHON) -m sizing.sim benches/blocks/$*.spice --corner $(or $(CORNER),tt)
