# Lintrel: the user's commands (see README.md)
#
#   make sim CORNER=tt TEMP=27 Q=4fC LEAK=0n   one pulse, its figures and a plot of OUT1, OUT2, HIT
#   make corners Q=2fC LEAK=20n                the pulse at every corner of the locked limits file
#   make mc                                    mismatch samples: threshold and recovery
#   make test                                  pytest, make corners Q=2fC LEAK=20n, signoff run, the pending list
#   make gmid                                  rebuild the gm/ID tables from the kit
#   make layout | pex | model | datasheet      not built yet (see signoff/pending)

CORNER ?= tt
TEMP   ?=
Q      ?= 4fC
LEAK   ?= 0n
PY_BOOT ?= python3
SHELL  := bash
VENV   := .venv
PY     := $(VENV)/bin/python
PACKAGES := numpy scipy pytest matplotlib gdstk

.PHONY: all venv sim corners mc test gmid layout pex model datasheet clean

all: test

$(VENV)/.done:
	$(PY_BOOT) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet $(PACKAGES)
	touch $@

venv: $(VENV)/.done

sim: venv
	$(PY) tools/sim.py sim --corner='$(CORNER)' --temp='$(TEMP)' --q='$(Q)' --leak='$(LEAK)'

corners: venv
	$(PY) tools/sim.py corners --q='$(Q)' --leak='$(LEAK)'

mc: venv
	$(PY) tools/sim.py mc

gmid: venv
	$(PY) tools/gmid.py --out tools/gmid

test: venv
	$(PY) -m pytest -q tests
	$(MAKE) --no-print-directory corners Q=2fC LEAK=20n
	@mkdir -p build
	@set -o pipefail; PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run signoff/lintrel.toml 2>&1 \
	  | tee build/signoff.log; rc=$$?; \
	  echo "== signoff/pending: what is still open =="; cat signoff/pending; exit $$rc

layout pex model datasheet:
	@echo "make $@: not built yet; it stands open in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
