PYTHON ?= .venv/bin/python
VENV := .venv/installed
CELLS := input_pair spiral_lg spiral_ls spiral_ld1 spiral_ld2
SPIRALS := $(patsubst spiral_%,%,$(filter spiral_%,$(CELLS)))
GUARDED := build/gds/input_pair.gds

.PHONY: all tables netlist layout check-rules signoff test

all: tables signoff

$(VENV): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e '.[test]'
	touch $@

tables: $(VENV)
	$(PYTHON) -m grelna.cli tables --limits signoff/lna.limits.toml --out build/tables

netlist: $(VENV)
	$(PYTHON) -m grelna.cli netlist --design design/lna.toml --out build/cells

layout: $(VENV)
	$(PYTHON) -m grelna.layout.input_pair --design design/lna.toml --out build/gds/input_pair.gds
	for spiral in $(SPIRALS); do $(PYTHON) -m grelna.layout.spiral --design design/lna.toml --cell $$spiral --out build/gds/spiral_$$spiral.gds || exit 1; done

check-rules: layout
	$(PYTHON) -m grelna.rules.guard_ring $(GUARDED)
	status=0; for cell in $(CELLS); do \
	  $(PYTHON) -m grelna.rules.latchup_tie build/gds/$$cell.gds || status=1; \
	  $(PYTHON) -m grelna.rules.wide_line_space build/gds/$$cell.gds || status=1; \
	done; exit $$status

signoff: netlist layout check-rules
	signoff run signoff/lna.toml

test: $(VENV)
	$(PYTHON) -m pytest -q
