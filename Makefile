# amprect: build every netlist and layout under build/, then sign off
PYTHON ?= python3
BUILD ?= build
SIGNOFF ?= signoff
CONFIGS = signoff/rectifier.toml signoff/supply_monitor.toml signoff/primitives.toml

.PHONY: all install layout benches check-geometry signoff test clean

all: install layout signoff

install:
	@$(PYTHON) -c "import amprect, jinja2, numpy, klayout" 2>/dev/null || $(PYTHON) -m pip install -e ".[test]"

layout: install
	$(PYTHON) -m amprect.build --out $(BUILD)
	$(PYTHON) -m amprect.build --out $(BUILD) --samples $(SAMPLES)
	$(PYTHON) -m amprect.build --out $(BUILD) $(MONITOR)
	$(PYTHON) -m amprect.lef --build $(BUILD) --out $(BUILD)/lef rectifier supply_monitor
	rm -rf $(BUILD)/benches
	$(PYTHON) -m amprect.benches --out $(BUILD)/benches

# the supply monitor and its two sub-blocks; the build writes the monitor's schematic beside them
MONITOR = supply_monitor_comparator supply_monitor_flag supply_monitor

# one sample of each primitive, signed off in signoff/primitives.toml
SAMPLES = sample_pair sample_xc sample_mirror sample_mim sample_res sample_pnp sample_ring_nfet

# primitives with devices and the blocks; the rows xc_n and xc_p are parts of xc and carry no ring of their own
GEOMETRY = xc xc_dnw cc cstore rect_stage rect_stage_dnw rectifier $(SAMPLES) $(MONITOR)

check-geometry:
	$(PYTHON) -m amprect.verify --report $(BUILD)/report --listed signoff/geometry.listed $(GEOMETRY:%=$(BUILD)/gds/%.gds)

signoff: layout check-geometry
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

benches: install
	$(PYTHON) -m amprect.benches --out benches

test: install
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -e ".[test]"
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)
