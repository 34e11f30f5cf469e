PYTHON ?= .venv/bin/python
BUILD = build/gmc_cell
DEVICES = nfet_01v8_lvt,pfet_01v8_lvt,nfet_03v3_nvt,passives
SIZING_CORNERS = tt,ss_cold,ff_hot

.PHONY: all setup netlist layout char char-ci hand signoff test ci clean

all: netlist layout

setup: .venv/bin/keigm

.venv/bin/keigm: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e ".[test]"

netlist: setup
	$(PYTHON) -m keigm netlist design/gmc_cell/sizes.toml --out $(BUILD)

layout: netlist
	$(PYTHON) -m keigm layout $(BUILD)

# every device on its full grid at every locked corner
char: setup
	$(PYTHON) -m keigm char --device $(DEVICES) --vdd 1.2

# the sizing corners and the adopted lengths and finger widths only, one session per device and corner
char-ci: netlist
	$(PYTHON) -m keigm char --device $(DEVICES) --from-netlist $(BUILD)/gmc_cell.spice --corners $(SIZING_CORNERS) --vdd 1.2

hand: netlist
	$(PYTHON) -m keigm hand $(BUILD) --corners $(SIZING_CORNERS)

signoff: all
	signoff run signoff/gmc_cell.toml

test: setup
	$(PYTHON) -m pytest -q

ci:
	bash .ci/run

clean:
	rm -rf build
