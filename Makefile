# BOWTI: netlists from the schematics, the macro at typical, and everything CI runs

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT must name the folder that holds sky130A)
endif
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := bowti_enbuf bowti_inbuf bowti_ztc bowti_widlar bowti_casbias bowti_corr bowti_outmir bowti_settle
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
LAYOUTS := $(patsubst mag/%.tcl,build/mag/%.mag,$(wildcard mag/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml %.corners.toml,$(CONFIGS))

# Python packages the measurement code, the model and the tests import go into a virtual environment
# under build/ (a stock Debian interpreter refuses pip into the system); its bin leads PATH, so the
# benches' post scripts (python3 benches/measure.py) run in it too
VENV := build/venv
PY_PACKAGES := numpy pytest
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.DELETE_ON_ERROR:
.PHONY: all netlists layout venv sim test unit signoff crossings mc datasheet clean

all: netlists layout

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when ~/.xschem is missing (empty HOME in CI)
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }

layout: $(LAYOUTS)

venv: $(VENV)/.installed

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet $(PY_PACKAGES)
	@touch $@

# one Magic script a drawn leaf; each runs its own DRC and fails the build on any error
build/mag/%.mag: mag/%.tcl mag/lib/paint.tcl
	@mkdir -p build/mag
	cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > $*.log 2>&1 < /dev/null
	@grep -q "^DRC errors: 0$$" build/mag/$*.log || { tail -20 build/mag/$*.log; echo "DRC errors in $*"; exit 1; }
	@test -s $@ || { echo "no layout for $*"; exit 1; }

# the top places the drawn leaves: they are built first
build/mag/bowti.mag: $(filter-out build/mag/bowti.mag,$(LAYOUTS))

# the op bench on what bowti.toml simulates: the leaves' netlists and the drawn layouts
sim: netlists layout venv
	signoff sim signoff/bowti.toml op --corner tt

unit: venv
	python3 -m pytest -q tests

# each configuration's runs spread over the machine's cores
JOBS ?= $(shell nproc)

signoff: netlists layout venv
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config -j $(JOBS) || exit 1; done

test: netlists layout unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# skewed corners and fast at low supply; not part of CI, results go in doc/crossings.md
crossings: netlists layout venv
	signoff run crossings/bowti_crossings.toml -j 2; status=$$?; signoff run crossings/bowti_crossings_probes.toml -j 2 && exit $$status

# the absolute spread under mismatch, 200 samples at ss 1.62 V -40 C; not part of CI (doc/design_review.rst, R15)
mc: netlists layout venv
	signoff run crossings/bowti_mc.toml -j 2

# what CI cannot run, from the model (model/, doc/model.md): the model bench nominal at the three
# corners, then 200 samples of its pairs at ss_cold for the Pelgrom coefficients; a 10,000-sample
# mismatch estimate checked against make mc's 200 samples (run make mc first) and the noise spectrum
# checked against the macro's .noise. Not part of CI; two simulations at a time.
MODEL := build/model
model: netlists layout venv
	signoff sim signoff/bowti.toml model --corner tt,ss_cold,ff_hot -j 2 --out $(MODEL)/nominal
	signoff sim signoff/bowti.toml model --corner ss_cold --samples 200 -j 2 --out $(MODEL)/samples
	python3 -m model report $(MODEL)/nominal/spec/model $(MODEL)/samples/spec/model build/signoff/bowti_mc/report.json $(MODEL)/model.json

# the datasheet's plots (doc/img/*.png), drawn by benches/plots.py from runs into build/datasheet: the
# drift bench at every corner and wake, noise and psrr at tt on the drawn leaves' extraction, make mc's
# 200 mismatch samples, and a picture of the top cell's layout (bowti once drawn, else bowti_outmir).
# Not part of CI; matplotlib goes into a venv under build/. Two simulations at a time, one run at a time.
DATASHEET := build/datasheet
LAYOUT_TOP := $(if $(wildcard mag/bowti.tcl),bowti,bowti_outmir)
LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

datasheet: netlists layout venv
	@mkdir -p $(DATASHEET) doc/img
	signoff sim signoff/bowti.toml drift --corner tt,ss_cold,ff_hot -j 2 --out $(DATASHEET)/drift
	@# exits 1 where a row misses at tt (psrr_band, signoff/pending); plots.py checks every run's figures
	signoff sim signoff/bowti.toml wake noise psrr --corner tt -j 2 --out $(DATASHEET)/tt || test $$? -eq 1
	@# exits 1 where the spread misses its 5 % design target; plots.py checks every sample's figures
	signoff sim crossings/bowti_mc.toml mismatch -j 2 --out $(DATASHEET)/mc || test $$? -eq 1
	rm -f $(DATASHEET)/$(LAYOUT_TOP).gds
	cd build/mag && printf 'load $(LAYOUT_TOP)\ngds write ../datasheet/$(LAYOUT_TOP).gds\nquit -noprompt\n' \
		| magic -dnull -noconsole -rcfile $(MAGICRC) > ../datasheet/gds.log 2>&1
	@test -s $(DATASHEET)/$(LAYOUT_TOP).gds || { tail -20 $(DATASHEET)/gds.log; echo "no GDS of $(LAYOUT_TOP)"; exit 1; }
	QT_QPA_PLATFORM=offscreen klayout -z -nc -rx -r benches/layout_png.py -rd gds=$(DATASHEET)/$(LAYOUT_TOP).gds \
		-rd lyp=$(LYP) -rd png=$(DATASHEET)/layout_raw.png
	$(VENV)/bin/python -m pip install --quiet matplotlib
	$(VENV)/bin/python benches/plots.py --runs $(DATASHEET) --out doc/img --model build/model/model.json

clean:
	rm -rf build
