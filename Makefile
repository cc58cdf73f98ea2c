# Tupix: make targets (README). The sign-off is `signoff run signoff/tupix.toml`; only its last line
# SIGNOFF PASS is signed off.
PY      := .venv/bin/python
CORNER  ?= tt
VDD     ?=
TEMP    ?=
RANGE   ?= fast
SEED    ?=
BENCHES ?=
# TEMP from the environment names a temporary folder on many machines, not a temperature: only a TEMP
# given on make's command line (make convert TEMP=27) is taken
ifneq ($(filter environment%,$(origin TEMP)),)
TEMP :=
endif

# every argument goes to the Python entry point as given, which checks it before any simulation
# (tupix/corners.py: one line on stderr and exit status 2 for a bad one). CORNER is tt, ss, ff,
# slow_cold or fast_hot (ss names slow_cold: ss at 1.08 V, -40 degC; ff names fast_hot: ff at 1.32 V,
# 125 degC; tt is 1.2 V, 27 degC); VDD (1.08-1.32 V) and TEMP (-40..125 degC) override the corner's,
# ALLOW_OUTSIDE=1 runs a point outside those with a warning; SEED (1, 2, ...) takes one mismatch draw.
POINT_ARGS := --corner '$(CORNER)' --vdd '$(VDD)' --temp '$(TEMP)' --allow-outside '$(ALLOW_OUTSIDE)' \
	--seed '$(SEED)'

.PHONY: setup size bench convert readout logic model pytest test clean core core-plot flow datasheet

# Python environment in the clone (numpy, pytest, gdstk, matplotlib, docutils, spicelib for the raw files)
$(PY): requirements.txt
	python3 -m venv .venv
	$(PY) -m pip install --quiet -r requirements.txt
	touch $(PY)

setup: $(PY)

# operating-point table of every block: VDS - VDSAT margins and gm/ID per device
size: $(PY)
	$(PY) -m tupix.size $(POINT_ARGS)

# the block benches at one point, e.g. make bench CORNER=ss VDD=1.08 TEMP=-40; resistors, caps and HBT
# at another corner than the MOS (a crossing): PASSIVES=wcs|bcs|typ, e.g.
# make bench CORNER=ss PASSIVES=bcs VDD=1.2 TEMP=27 BENCHES="ota_ac cmp_offset" (int_step takes no
# PASSIVES or SEED)
bench: $(PY)
	$(PY) -m tupix.bench $(POINT_ARGS) --passives '$(PASSIVES)' $(BENCHES)

# one whole conversion on transistors, e.g. make convert RANGE=fast TEMP=125; the figures as
# `name = value`, then a summary; a progress line every 30 s. NO_MODEL=1 leaves out the
# model's run on the same conversion (count_diff, count_diff_precise)
convert: $(PY)
	$(PY) -m tupix.conv --range '$(RANGE)' $(POINT_ARGS) --no-model '$(NO_MODEL)'

# fit of the readout formula at typical; writes model/readout.inc (generated, committed)
readout: $(PY)
	$(PY) -m tupix.fit

# the controller's self-checking bench around the real-number model, and its reset test (Icarus);
# the command bench logic_tb of the sign-off
logic: $(PY)
	$(PY) -m tupix.logic

# the model at one corner (tt, slow_cold or fast_hot; ss and ff name the last two), its parameters
# from block runs of the schematic cells (tupix/model.py, the bench model_precise), SEED=N for one
# mismatch draw: prints err_c and the parameters, writes the error curve to build/model/curve_<corner><seed>.csv
# (and to curve.csv in its run folder build/model/<corner>[_seed<N>]/).
# IDEAL=1 runs it as an ideal converter with the halves' mu difference swept over one count, both
# ranges, at -40, 27 and 125 degC, and prints each quantization band in counts
# (it sweeps temperature and supply itself: a VDD or TEMP is refused)
model: $(PY)
ifeq ($(IDEAL),1)
	$(PY) -m tupix.logic --ideal
else
	$(PY) -m tupix.model --corner '$(CORNER)' --seed '$(SEED)' --vdd '$(VDD)' --temp '$(TEMP)' \
		--curve 'build/model/curve_$(CORNER)$(SEED).csv'
endif

# the drawn core: kit PMOS PCells (KLayout), layout/core.py (gdstk) -> build/core/tupix_core.gds; the
# kit's KLayout DRC deck; LVS match and capacitance extraction (signoff extract); then the netlist that
# is signed off, build/core/tupix_core.spice (layout/signed_netlist.py): the extraction with selft=0 on
# each npn13G2, whose default (self-heating on) stalls cold transients, and without the dummies. Last,
# layout/core_report.py prints the DRC error count, the LVS result and the area from those tools' own
# reports of this run: a missing, stale or unparsed report fails the target, and so does a DRC error; an
# LVS mismatch is printed and leaves no netlist, and `signoff run signoff/core.toml` fails on it (so a
# planted layout fault builds).
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KIT_PYTHON  ?= $(or $(PYTHON_EXE),python3)
core: $(PY)
	mkdir -p build/core
	rm -f build/core/tupix_core.gds build/extracted/tupix_core.spice build/core/tupix_core.spice \
		build/core/lvs.log build/core/lvs.status
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/pcells.py -rd out=build/core/pcells.gds
	$(PY) layout/core.py build/core/pcells.gds build/core/tupix_core.gds
	$(KIT_PYTHON) $(KIT_KLAYOUT)/tech/drc/run_drc.py --path=build/core/tupix_core.gds \
		--topcell=tupix_core --run_dir=build/core/drc --no_density --mp=1 > build/core/drc.log 2>&1 \
		|| { tail -3 build/core/drc.log; echo "make core: the kit's DRC run exited non-zero"; }
	grep -h -E "Check (Passed|Failed)" build/core/drc.log || true
	signoff extract -D extracted= signoff/core.toml tupix_core > build/core/lvs.log 2>&1; \
		echo $$? > build/core/lvs.status; cat build/core/lvs.log
	if [ "$$(cat build/core/lvs.status)" = 0 ]; then \
		$(PY) layout/signed_netlist.py build/extracted/tupix_core.spice build/core/tupix_core.spice; \
	else echo "make core: the layout does not match the schematic; no extracted netlist written"; fi
	$(PY) layout/core_report.py build/core

# picture of the drawn core for the datasheet (KLayout's layout view, the kit's layer colours)
core-plot:
	klayout -zz -r layout/plot.py -rd gds=build/core/tupix_core.gds -rd png=doc/plots/core_layout.png \
		-rd lyp=$(KIT_KLAYOUT)/tech/sg13g2.lyp

# the controller through the kit's stock OpenROAD flow (flow/config.mk, ihp-sg13g2, slow and fast
# corners, 5 % derate), synthesis to detailed route in build/flow; prints setup_slack_ns,
# hold_slack_ns and violations (the bench logic_flow)
flow: $(PY)
	$(PY) -m tupix.flow

# the datasheet from one sign-off run: doc/datasheet.rst and
# doc/plots/{fast_error,precise_error,mismatch,model_mismatch,noise}.png
# (generated, committed with tupix/datasheet.py), the words from doc/datasheet.rst.in, with the .noise
# estimate of benches/noise.sp run here at the three corners. A missing or unparsed input stops it before
# anything is written. RUN names the run that made the figures; SIGNOFF_OUT is its folder (read only), e.g.
# make datasheet RUN="CI run of commit d9da66b" SIGNOFF_OUT=build/signoff
RUN         ?=
SIGNOFF_OUT ?= build/signoff
datasheet: $(PY)
	@test -n "$(RUN)" || { echo 'make datasheet: name the sign-off run, e.g. RUN="CI run of commit d9da66b"'; exit 1; }
	$(PY) -m tupix.datasheet --signoff-dir "$(SIGNOFF_OUT)" --run "$(RUN)"

pytest: $(PY)
	$(PY) -m pytest -q tests

# the test command: the drawn core, then the sign-off on every configuration in signoff/ and pytest.
# signoff/tupix.toml holds the whole conversions and the model's 93 runs, most of the CPU, so it starts
# first, in the background, as soon as the core is built; pytest and the other configurations run
# meanwhile, and its report follows theirs. Each configuration's last line is its verdict.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LONGEST := signoff/tupix.toml
test: core $(PY)
	@mkdir -p build/test; status=0; \
	echo "signoff run $(LONGEST): started in the background (its report follows the rest; log build/test/signoff_tupix.log)"; \
	signoff run $(LONGEST) > build/test/signoff_tupix.log 2>&1 & pid=$$!; \
	$(PY) -m pytest -q tests || status=1; \
	for c in $(filter-out $(LONGEST),$(CONFIGS)); do signoff run $$c || status=1; done; \
	wait $$pid || status=1; \
	echo "signoff run $(LONGEST):"; cat build/test/signoff_tupix.log; \
	exit $$status

clean:
	rm -rf build
