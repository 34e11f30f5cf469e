PYTHON ?= .venv/bin/python
BUILD = build/gmc_cell
DEVICES = nfet_01v8_lvt,pfet_01v8_lvt,nfet_03v3_nvt,passives
SIZING_CORNERS = tt,ss_cold,ff_hot
CHAR_CI = build/char/char-ci.done

.PHONY: all setup netlist layout guard-ring views model-check datasheet char char-ci hand size size-4pf size-check signoff test ci clean

all: netlist layout

setup: .venv/bin/keigm

.venv/bin/keigm: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e ".[test]"

netlist: setup
	$(PYTHON) -m keigm netlist design/gmc_cell/sizes.toml --out $(BUILD)

layout: netlist
	$(PYTHON) -m keigm layout $(BUILD) --draw-only

# the substrate guard ring of the built cell, by KLayout; PYTHON_EXE names a Python with the klayout module
guard-ring:
	@test -n "$(PYTHON_EXE)" || { echo "guard-ring: PYTHON_EXE is not set; it must name a Python with the klayout module" >&2; exit 2; }
	$(PYTHON_EXE) -m keigm.checks.guard_ring $(BUILD)/gmc_cell.gds

# symbol, testbench, LEF, model parameters and OSDI under $(BUILD)/views, and the model against the
# transistors; signoff holds the committed views to these. Kept out of all: a fault's netlist that
# breaks a measurement would stop the fault's build.
views: layout
	$(PYTHON) -m keigm views $(BUILD) --no-datasheet

# the model check alone, on the committed parameters (the fault model_gm_doubled runs this)
model-check: netlist
	mkdir -p $(BUILD)/views
	openvaf -o $(BUILD)/views/gmc_cell.osdi views/gmc_cell.va
	$(PYTHON) -m keigm.checks.model_match --netlist $(BUILD)/gmc_cell.spice --params views/gmc_cell_params.spice --osdi $(BUILD)/views/gmc_cell.osdi

# the datasheet and its plots from the last signoff run, on that run's extracted netlist
datasheet: setup
	$(PYTHON) -m keigm.views.datasheet build/signoff/gmc_cell --netlist build/signoff/gmc_cell/netlists/gmc_cell.spice --model-notes views/gmc_cell_model_notes.md --run-name "$(RUN_NAME)"

# every device on its full grid at every locked corner
char: setup
	$(PYTHON) -m keigm char --device $(DEVICES) --vdd 1.2

# the full grid at the sizing corners only: the sizer's seed and its table-swap fault look up
# lengths and finger widths that the adopted netlist does not hold
char-ci: setup
	$(PYTHON) -m keigm char --device $(DEVICES) --corners $(SIZING_CORNERS) --vdd 1.2 --no-plots
	touch $(CHAR_CI)

# the table-swap fault of the sign-off reads these tables, so a fresh machine makes them once
$(CHAR_CI): .venv/bin/keigm
	$(PYTHON) -m keigm char --device $(DEVICES) --corners $(SIZING_CORNERS) --vdd 1.2 --no-plots
	touch $@

hand: netlist
	$(PYTHON) -m keigm hand $(BUILD) --corners $(SIZING_CORNERS)

# the adopted run: 200 trials, seed 7; its report says whether a candidate beats the design in place
size: setup
	$(PYTHON) -m keigm size specs/gmc_cell.toml --topology folded-cascode --cmfb diff-pair --sampler tpe --trials 200 --seed 7

# the same search at 4 pF per output; the report prints every row hit or missed, the seed beside the winner
size-4pf: setup
	$(PYTHON) -m keigm size specs/gmc_cell_4pf.toml --topology folded-cascode --cmfb diff-pair --sampler tpe --trials 200 --seed 7 --out design/gmc_cell_4pf --in-place ""

# the seed alone at tt, judged on the gain row (the table-swap fault runs this)
size-check: setup
	$(PYTHON) -m keigm size specs/gmc_cell.toml --topology folded-cascode --cmfb diff-pair --sampler tpe --trials 0 --seed 7 --check dc_gain

signoff: all views $(CHAR_CI)
	signoff run signoff/gmc_cell.toml

test: setup
	$(PYTHON) -m pytest -q

ci:
	bash .ci/run

clean:
	rm -rf build
