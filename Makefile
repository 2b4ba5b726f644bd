# Lintrel: the user's commands (see README.md)

CORNER ?= tt
TEMP   ?=
Q      ?= 4fC
LEAK   ?= 0n
PY_BOOT ?= python3
SHELL  := bash
VENV   := .venv
PY     := $(VENV)/bin/python
PACKAGES := numpy scipy pytest matplotlib gdstk
CONFIGS = $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
CROSSING_BENCHES := csa_step gain_step disc_step krum sfdc replica stability pulse headroom

.PHONY: all venv sim pex corners mc test gmid layout layout-png crossings model datasheet clean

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

model datasheet:
	@echo "make $@: not built yet; it stands open in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
