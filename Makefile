PYTHON ?= .venv/bin/python
BUILD = build/gmc_cell

.PHONY: all setup netlist layout signoff test ci clean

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

signoff: all
	signoff run signoff/gmc_cell.toml

test: setup
	$(PYTHON) -m pytest -q

ci:
	bash .ci/run

clean:
	rm -rf build
