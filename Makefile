# jacketcells build and sign-off

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
JC := $(VENV)/bin/jc

# Example cells, each built as typed
PAIR := --dev nfet_01v8 --w 4 --l 0.5 --fingers 8 --pattern ABBA --dummies 2 --ring p
MIXER_PAIR := --dev pfet_01v8_lvt --w 5 --l 2 --fingers 8 --pattern ABBA --dummies 2 --ring n --rows 2

.PHONY: install pytest build views signoff pending test clean

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

pytest: install
	$(VENV)/bin/pytest -q

build: install
	rm -rf build/cells build/layout
	$(JC) pair $(PAIR) --out build/cells --layout build/layout
	$(JC) pair $(MIXER_PAIR) --out build/cells --layout build/layout

# Refresh the committed views after a generator change
views: build
	cp build/cells/*.spice build/cells/*.tcl build/cells/*.pins.json cells/

signoff: build
	@start=$$(date +%s); status=0; \
	signoff run signoff/prims.toml || status=$$?; \
	echo "prims: signoff run took $$(( $$(date +%s) - start )) s"; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

test:
	@status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
