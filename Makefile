# amprect: build every netlist and layout under build/, then sign off
PYTHON ?= python3
BUILD ?= build
SIGNOFF ?= signoff
CONFIGS = signoff/rectifier.toml

.PHONY: all install layout benches signoff test clean

all: install layout signoff

install:
	@$(PYTHON) -c "import amprect, jinja2, numpy, klayout" 2>/dev/null || $(PYTHON) -m pip install -e ".[test]"

layout: install
	$(PYTHON) -m amprect.build --out $(BUILD)
	rm -rf $(BUILD)/benches
	$(PYTHON) -m amprect.benches --out $(BUILD)/benches

signoff: layout
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

benches: install
	$(PYTHON) -m amprect.benches --out benches

test: install
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -e ".[test]"
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
