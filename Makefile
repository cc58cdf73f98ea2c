# Tupix: make targets (README). The sign-off is `signoff run signoff/tupix.toml`; only its last line
# SIGNOFF PASS is signed off.
PY      := .venv/bin/python
CORNER  ?= tt
VDD     ?=
TEMP    ?=
RANGE   ?= fast
BENCHES ?=

ifneq ($(VDD),)
VDD_ARG := --vdd $(VDD)
endif
ifneq ($(TEMP),)
TEMP_ARG := --temp $(TEMP)
endif
# resistors, caps and HBT at another corner than the MOS (a crossing): PASSIVES=wcs|bcs|typ
ifneq ($(PASSIVES),)
PASSIVES_ARG := --passives $(PASSIVES)
endif

.PHONY: setup size bench convert readout pytest test clean

# Python environment in the clone (numpy, pytest)
$(PY): requirements.txt
	python3 -m venv .venv
	$(PY) -m pip install --quiet -r requirements.txt
	touch $(PY)

setup: $(PY)

# operating-point table of every block: VDS - VDSAT margins and gm/ID per device
size: $(PY)
	$(PY) -m tupix.size --corner $(CORNER) $(VDD_ARG) $(TEMP_ARG)

# the block benches at one point, e.g. make bench CORNER=ss VDD=1.08 TEMP=-40
# (a crossing: make bench CORNER=ss PASSIVES=bcs VDD=1.2 TEMP=27)
bench: $(PY)
	$(PY) -m tupix.bench --corner $(CORNER) $(VDD_ARG) $(TEMP_ARG) $(PASSIVES_ARG) $(BENCHES)

# one whole conversion on transistors, e.g. make convert RANGE=fast TEMP=125
convert: $(PY)
	$(PY) -m tupix.conv --range $(RANGE) --corner $(CORNER) $(VDD_ARG) $(TEMP_ARG)

# fit of the readout formula at typical; writes model/readout.inc (generated, committed)
readout: $(PY)
	$(PY) -m tupix.fit

pytest: $(PY)
	$(PY) -m pytest -q tests

# the test command: pytest, then the sign-off on every configuration in signoff/
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: pytest
	@set -e; for c in $(CONFIGS); do signoff run $$c; done

clean:
	rm -rf build
