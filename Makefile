# jacketcells build and sign-off

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv

# Run the package from the working tree, so that a patched copy of the project runs its own code
JC := $(VENV)/bin/python -m jacketcells.cli

# Example cells, each built as typed
PAIR := --dev nfet_01v8 --w 4 --l 0.5 --fingers 8 --pattern ABBA --dummies 2 --ring p
MIXER_PAIR := --dev pfet_01v8_lvt --w 5 --l 2 --fingers 8 --pattern ABBA --dummies 2 --ring n --rows 2
MIRROR := --dev pfet_01v8 --ratio 1:16 --l 4 --ring n
DIVISION := --dev nfet_01v8 --ratio 49:1 --series 7 --w 4 --l 16 --ring p
CAPDAC := --dev cap_mim_m3_1 --bits 8 --unit 4x4 --centroid --name capdac

# Cells in a guard ring, as signed off in prims
RING_CELLS := pair_nfet_01v8_w4_l0p5_f8_abba_d2_rp pair_pfet_01v8_lvt_w5_l2_f8_abba_rows2_d2_rn \
	mirror_pfet_01v8_r1x16_w3_l4_d2_rn mirror_nfet_01v8_r49x1_s7_w4_l16_d2_rp \
	mirror_pfet_01v8_r1x16_w3_l4_d2_rn_mc

# Drawn lock-in blocks, every ring of each checked, and the whole block's wrapper cell, which holds
# the same rings; a built lockin*.gds missing here fails check-rings
BLOCKS := lockin_bias lockin_filter lockin_mixer lockin
BLOCK_WRAPPERS := lockin_mc

# Cells given a merged extraction for Monte Carlo, and those placed in a wrapper cell that carries it
# to signoff beside the cell's own RC netlist
MERGED := pair_nfet_01v8_w4_l0p5_f8_abba_d2_rp mirror_pfet_01v8_r1x16_w3_l4_d2_rn $(BLOCKS)
WRAPPED := mirror_pfet_01v8_r1x16_w3_l4_d2_rn lockin
MERGE := $(VENV)/bin/python -m jacketcells.layout.merged

.PHONY: install pytest build views check-rings signoff pending test review clean

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'
	touch $@

pytest: install
	$(VENV)/bin/pytest -q

build: install
	rm -rf build/cells build/layout
	$(JC) pair $(PAIR) --out build/cells --layout build/layout
	$(JC) pair $(MIXER_PAIR) --out build/cells --layout build/layout
	$(JC) mirror $(MIRROR) --out build/cells --layout build/layout
	$(JC) mirror $(DIVISION) --out build/cells --layout build/layout
	$(JC) caparray $(CAPDAC) --out build/cells --layout build/layout
	$(VENV)/bin/python -m jacketcells.blocks.lockin designs/lockin.toml --out build/cells --layout build/layout
	rm -rf build/merged
	for cell in $(WRAPPED); do \
		$(MERGE) wrap build/layout/$$cell.gds --schematic build/cells/$$cell.spice --cells build/cells \
			--layout build/layout || exit 1; \
	done
	for cell in $(MERGED) $(WRAPPED:%=%_mc); do \
		$(MERGE) extract build/layout/$$cell.gds --schematic build/cells/$$cell.spice \
			--out build/merged/$$cell.spice || exit 1; \
	done

# Refresh the committed views after a generator change
views: build
	cp build/cells/*.spice cells/
	cp build/cells/*.tcl build/cells/*.pins.json cells/

# Check that every guard ring is one closed loop in tap and metal1 with every device inside one
check-rings: install
	@start=$$(date +%s%N); status=0; \
	$(VENV)/bin/python -m jacketcells.checks.rings --every 'build/layout/lockin*.gds' \
		$(RING_CELLS:%=build/layout/%.gds) $(BLOCKS:%=build/layout/%.gds) \
		$(BLOCK_WRAPPERS:%=build/layout/%.gds) || status=$$?; \
	echo "check-rings: took $$(( ($$(date +%s%N) - start) / 1000000 )) ms"; \
	exit $$status

signoff: build
	@echo "signoff: $$(nproc) cores offered"; \
	status=0; \
	for config in prims capdac lockin; do \
		start=$$(date +%s); \
		signoff run signoff/$$config.toml || status=$$?; \
		echo "$$config: signoff run took $$(( $$(date +%s) - start )) s"; \
	done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

test:
	@status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory check-rings || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# Run the design review decks outside CI, the diode phase deck at each of its points
REVIEW_POINTS := tt:27 ss:-40 ff:85
review:
	@mkdir -p build/review; \
	for deck in r2_1_chop_swing r2_2_filter_cgs; do \
		echo "review: $$deck"; \
		ngspice -b benches/review/$$deck.sp || exit 1; \
	done; \
	for point in $(REVIEW_POINTS); do \
		corner=$${point%%:*}; temp=$${point##*:}; deck=build/review/r2_3_diode_phase_$$corner.sp; \
		sed -e "s/^\(\.lib .*\) tt$$/\1 $$corner/" -e "s/^\.temp 27$$/.temp $$temp/" \
			benches/review/r2_3_diode_phase.sp > $$deck; \
		grep -q "^\.lib .* $$corner$$" $$deck && grep -q "^\.temp $$temp$$" $$deck || \
			{ echo "review: could not set $$corner and $$temp C in $$deck"; exit 1; }; \
		echo "review: r2_3_diode_phase at $$corner and $$temp C"; \
		ngspice -b $$deck || exit 1; \
	done

clean:
	rm -rf build
