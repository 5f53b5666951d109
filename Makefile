# ember-keep build and test
SHELL := /bin/bash
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)

# The machines export another kit in PDK; every ngspice and kit step needs this one.
export PDK := ihp-sg13g2
export JOBS

# Prints the wall time of one step
timed = start=$$(date +%s); $(1); status=$$?; echo "step $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all venv tech layout views extract lib block reference klvs spacing pytest signoff pending test review clean

all: venv layout spacing extract lib block

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@$(call timed,$(PYTHON) -m venv $(VENV) && $(PY) -m pip install --quiet -e .,environment)
	@touch $@

tech: venv
	$(PY) -m emberkeep.rulesgen

layout: venv
	@$(call timed,$(PY) -m emberkeep layout --jobs $(JOBS),layout)

# Copies the built views that are committed
views: layout spacing lib
	rm -f layout/*.tcl lef/*.lef lef/*.tcl lib/*.lib verilog/*.v
	mkdir -p lib verilog
	cp build/tcl/*.tcl layout/
	cp build/lef/*.lef build/lef/*.tcl lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/spacing/hardening.rst doc/hardening.rst

extract: layout
	@$(call timed,signoff extract signoff/ember_keep.toml > build/extract.log 2>&1 || { cat build/extract.log; exit 1; },extraction)

# Liberty at every corner and Verilog, from the extracted netlists
lib: extract
	@$(call timed,$(PY) -m emberkeep.characterise.library --jobs $(JOBS) && $(PY) -m emberkeep.characterise.library --config template,characterisation)

# The hit-OR block placed and routed by OpenROAD (block/pnr.tcl) with its merged GDS,
# and the strip cells of the template placed by hand in flipped rows (doc/block.rst)
block: lib
	@$(call timed,$(PY) -m emberkeep.flow.block && $(PY) -m emberkeep.flow.block --config template \
		--top strips --netlist tests/cases/template/strips.v --sdc tests/cases/template/strips.sdc \
		--place tests/cases/template/strips_place.tcl --out build/block_template,block)

# The kit's sg13g2_inv_2 and sg13g2_dfrbp_1 by our engine against the kit's Liberty, and the cost of a run
# (doc/characterisation.rst); over an hour on two workers, so not part of make test
reference: layout
	@$(call timed,$(PY) -m emberkeep.characterise.reference,reference)

klvs: layout
	@$(call timed,$(PY) -m emberkeep.checks.klvs,klayout-lvs)

# Drain spacing of the latch's sensitive net pairs, its short report and the full list of pairs
# (committed as doc/hardening.rst by make views)
spacing: layout
	@test -f build/gds/ek_dice_dlhq_1.gds || { echo "spacing: build/gds/ek_dice_dlhq_1.gds is missing, so the latch is not drawn yet" >&2; exit 1; }
	@$(call timed,$(PY) -m emberkeep.checks.spacing ek_dice_dlhq_1 --report build/spacing/ek_dice_dlhq_1.txt --pairs build/spacing/hardening.rst,spacing)

pytest: venv
	@$(call timed,$(PY) -m pytest -q -ra,pytest)

signoff: layout
	@$(call timed,signoff run signoff/template.toml,signoff-template)
	@$(call timed,signoff run signoff/ember_keep.toml,signoff-library)

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

test: all
	@$(MAKE) -k --no-print-directory pytest klvs signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build

# Schematic study of the second review's cases (doc/review/second_review.rst)
review: venv
	@$(call timed,$(PY) doc/review/second_review.py,review)

# Domino OR4 study from the schematics: both readings of the FDSTDL stack and the keeper sweep (doc/domino.rst)
sizing: venv
	@$(call timed,$(PY) -m emberkeep.benches.fdstdl_readings && $(PY) -m emberkeep.benches.keeper_sweep,sizing)
