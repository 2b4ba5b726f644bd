# Lintrel: the user's commands (see README.md)

CORNER ?= tt
TEMP   ?=
Q      ?= 4fC
LEAK   ?= 0n
PY_BOOT ?= python3
JOBS   ?= 2
SHELL  := bash
VENV   := .venv
PY     := $(VENV)/bin/python
PACKAGES := numpy scipy pytest matplotlib gdstk
CONFIGS = $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
CROSSING_BENCHES := csa_step gain_step disc_step krum sfdc replica stability pulse headroom

.PHONY: all venv sim pex corners mc test gmid layout layout-png crossings hits model datasheet clean

all: test

$(VENV)/.done:
	$(PY_BOOT) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet $(PACKAGES)
	touch $@

venv: $(VENV)/.done

sim: venv
	$(PY) tools/sim.py sim --corner='$(CORNER)' --temp='$(TEMP)' --q='$(Q)' --leak='$(LEAK)'

pex: layout
	$(PY) tools/sim.py pex --corner='$(CORNER)' --temp='$(TEMP)' --q='$(Q)' --leak='$(LEAK)'

corners: layout
	$(PY) tools/sim.py corners --q='$(Q)' --leak='$(LEAK)'

mc: venv
	$(PY) tools/sim.py mc

gmid: venv
	$(PY) tools/gmid.py --out tools/gmid

layout: venv
	$(PY) layout/draw.py --out build/gds

# rewrites the committed layout pictures in doc/img
layout-png: venv
	$(PY) layout/draw.py --out build/gds --png doc/img

crossings: venv
	@mkdir -p build
	@set -o pipefail; PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim corners/crossings.toml \
	  $(CROSSING_BENCHES) --out build/crossings 2>&1 | tee build/crossings.log

test: venv
	$(PY) -m pytest -q tests
	$(MAKE) --no-print-directory corners Q=2fC LEAK=20n
	@mkdir -p build
	@rc=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config =="; \
	  PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config 2>&1 | tee build/signoff-$$name.log; \
	  status=$${PIPESTATUS[0]}; \
	  last=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) rc=1 ;; esac; \
	  [ $$status -eq 0 ] || rc=1; \
	done; \
	echo "== signoff/pending: what is still open =="; cat signoff/pending; exit $$rc

# HIT's edges after 1 to 30 fC with 0 to 20 nA and VREF 0.9 to 1.3 V at the crossings
# (corners/hits.toml), on the extracted channel; not part of CI
hits: layout
	@mkdir -p build
	@set -o pipefail; PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim corners/hits.toml coupling \
	  --out build/hits -j $(JOBS) 2>&1 | tee build/hits.log

model: layout
	@mkdir -p build
	openvaf model/lintrel.va -o build/lintrel.osdi
	@set -o pipefail; PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/lintrel.toml model \
	  --corner $(CORNER) --out build/model -j 2 2>&1 | tee build/model.log
	$(PY) model/plot.py build/model/spec/model/$(CORNER)/tot_walk.csv --out build/model/tot_walk_$(CORNER).png \
	  --title "Lintrel model against the extracted channel, $(CORNER)"

# the runs that the datasheet's plots read, each at tt on the extracted channel
DATASHEET_RUNS := "pulse --at q=1f,2f,4f,8f,16f,30f --at leak=0" "recovery --at q=30f --at leak=20n" noise model

# signoff sim exits 1 whenever a row misses under a sweep's own conditions, so only a
# higher status stops here; the generator fails on any run that left a figure or file out
datasheet: layout
	@mkdir -p build/datasheet
	@rc=0; for run in $(DATASHEET_RUNS); do \
	  bench=$${run%% *}; \
	  echo "== signoff sim signoff/lintrel.toml $$run --corner tt --samples 0 -j 2 =="; \
	  rm -rf build/datasheet/$$bench; \
	  PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/lintrel.toml $$run --corner tt \
	    --samples 0 --out build/datasheet/$$bench -j 2 > build/datasheet/$$bench.log 2>&1; \
	  status=$$?; grep -v '^row ' build/datasheet/$$bench.log; \
	  if [ $$status -gt 1 ]; then echo "make datasheet: signoff sim $$bench ended with $$status" >&2; rc=1; fi; \
	done; \
	echo "== signoff sim signoff/lintrel.toml tdac --samples 0 -j 4 (every corner) =="; \
	rm -rf build/datasheet/tdac; \
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/lintrel.toml tdac --samples 0 \
	  --out build/datasheet/tdac -j 4 > build/datasheet/tdac.log 2>&1; \
	status=$$?; grep -v '^row ' build/datasheet/tdac.log; \
	if [ $$status -gt 1 ]; then echo "make datasheet: signoff sim tdac ended with $$status" >&2; rc=1; fi; \
	exit $$rc
	$(PY) tools/datasheet.py

clean:
	rm -rf build
