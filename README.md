# keigm

keigm sizes fully differential OTAs with common-mode feedback by gm/ID and by optimiser on SKY130 low-threshold devices at 1.2 V, and carries them through layout and sign-off. The first block is `gmc_cell`, the transconductor of a Gm-C integrator: a folded cascode with a native NMOS input pair, a folded differential-difference CMFB amplifier and its own constant-gm bias with start-up.

## Set-up and use

Both commands do all set-up on a fresh machine of the project's kind (Debian with the open EDA tools, the SKY130 kit under `PDK_ROOT` and `signoff` on the PATH). They make a virtual environment in `.venv/` and install keigm with its Python packages there.

| Command | What it does |
|---|---|
| `make signoff` | the main job: renders the netlist from `design/gmc_cell/sizes.toml`, writes the layout with Magic, builds the views (`make views`, which signoff's rebuilt check compares with the committed ones), makes the reduced device tables once (the table-swap fault reads them), and runs `signoff run signoff/gmc_cell.toml` |
| `make test` | the tests that CI runs (pytest) |

CI runs `.ci/run`, which installs what is missing, runs `make test`, builds netlist and layout from source, runs the guard-ring check on the built GDS (`make guard-ring`), builds the views and compares the Verilog-A model with the transistors (`make views`), runs the reduced characterisation (`make char-ci`) and prints the hand model (`make hand`), prints `signoff/pending` and ends with signoff's verdict.

## Tools the project needs

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC on both decks, LVS, extraction, the specification over corners and mismatch, views and planted faults. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 | every bench, with `sky130A/libs.tech/combined/sky130.lib.spice` |
| xschem | the symbol and its testbench, netlisted in batch by `keigm views` |
| OpenVAF | compiles the Verilog-A model `views/gmc_cell.va` to OSDI for ngspice |
| Magic 8.3, netgen, KLayout 0.30 | layout from Magic's device generators, extraction and LVS (through signoff), and the guard-ring check, which runs under the Python that `PYTHON_EXE` names and that must import `klayout.db` (CI takes `python3` when it is unset) |
| Python 3.11 | keigm itself, with numpy, scipy, optuna, pymoo, jinja2, tomli-w and matplotlib (all from PyPI) |

## Commands

| Command | State |
|---|---|
| `keigm netlist [SIZES] [--out DIR]` | built: renders a cell's netlist from its sizes file and its topology's template, `build/gmc_cell/gmc_cell.spice` by default; it serves gmc_cell (`folded-cascode`) the delay line's DC path element (`dc-path`, `design/delay_line/dc_path.toml`) and one section of the line (`section`, `design/delay_line/section.toml`), and refuses any size outside the kit's model bins |
| `keigm layout build/gmc_cell [--draw-only] [--corners LIST] [--mc N] [--seed S]` | built: Magic Tcl, `.mag` and GDS, then `signoff run signoff/gmc_cell.toml --only drc,lvs,pex` and `keigm verify` on the extraction (tt and no mismatch unless told), showing their output and exiting with the first non-zero status; it judges nothing itself. `--draw-only` stops after the GDS, as `make all` does |
| `python -m keigm.mismatch [NETLIST] [--corner C]` | built: linear mismatch budget of a rendered netlist (total current, output common mode, offset) from a 1 mV gate step on every device and the catalogue's Avt, with the largest terms; `keigm size` rejects every trial whose common-mode sigma by this budget exceeds 4.5 mV at ss_cold |
| `keigm char --device D[,D2] [--L A:B] [--W A:B] [--vdd 1.2] [--corners LIST]` | built: device tables per locked corner under `build/char/` (`.npz`, `.csv`, `.png`), and the passives with `--device passives`; `--from-netlist NETLIST` takes the lengths and finger widths of a rendered netlist. `make char` runs the full grid, `make char-ci` the reduced one |
| `keigm hand [BUILD_DIR] [--corners LIST] [--load PF] [--check]` | built: the hand model of a rendered gmc_cell from the tables, with the headroom of every device and the CMFB loop (gain, UGF, phase margin and its poles) at `--load` pF per output (1 unless told); `--check` exits 1 on a headroom miss |
| `keigm size SPEC --topology folded-cascode --cmfb diff-pair --sampler tpe\|nsga2\|pymoo-nsga2\|random --trials N --seed S [--workers K] [--backend session\|batch]` | built: seeded search over corners in persistent ngspice sessions, candidates on 30 mismatch samples at seven corners through `signoff sim`, report, Pareto set and plot under `build/gmc_cell/` (`doc/sizing.md`). `--trials 0 --check ROW` simulates the seed alone at tt and exits 1 when ROW misses its target. `make size` is the adopted run, `make size-4pf` the same search at 4 pF per output (`specs/gmc_cell_4pf.toml`, report under `design/gmc_cell_4pf/`), `make size-check` the check that the table-swap fault runs. The report tables every row of the lock on 30 samples at seven corners for the seed beside the winner, each miss with its figure and hand reason |
| `keigm verify [BUILD_DIR] --corners LIST --mc N --seed S [--schematic]` | built: runs `signoff sim` on every bench that `signoff/gmc_cell.toml` lists (`--config`), with those corners, samples and seed, and shows its output as it comes. signoff judges the rows, and keigm verify judges nothing itself. The extracted netlist is simulated, so a folder without the layout is refused unless `--schematic` is given. Every bench runs, and the exit status is the first non-zero status of signoff. A corner outside the lock, a missing folder, configuration or `signoff`, or `--mc` under 0 or equal to 1 stops it with status 2 before any simulation. `--out DIR` gives each bench's logs their own folder |
| `keigm views [BUILD_DIR] [--out DIR] [--run RUN] [--datasheet-out DIR] [--no-datasheet]` | built: writes into `BUILD_DIR/views` the xschem symbol and its testbench (held to the netlist's port order through xschem's batch netlist of the testbench), the LEF by Magic's `lef write`, the Verilog-A model's parameters measured on the transistor netlist at tt, ss_cold and ff_hot, and the model compiled by OpenVAF; then compares the model with the transistors (`keigm/checks/model_match.py`) and writes `views/gmc_cell_datasheet.md` with its plots from the signoff run RUN (default `build/signoff/gmc_cell`). Its exit status is the comparison's. `make views` stops before the datasheet, `make datasheet` writes the datasheet alone and `make model-check` compares the committed parameters |

## Where things are

| Path | Contents |
|---|---|
| `keigm/kit.py` | device catalogue, model bins, mismatch factors, PDK paths and the locked corners |
| `keigm/spice.py` | the batch ngspice runner and persistent sessions: one run folder per worker, one thread per run, signoff's ngspice settings |
| `keigm/char.py`, `keigm/lookup.py` | device sweeps and the gm/ID lookup |
| `keigm/handmodel.py` | hand equations of the thesis's two-stage OTA and of gmc_cell, with headroom checks, and the nodal model of the CMFB loop |
| `keigm/topology/` | the netlist templates: the folded cascode with its design variables, and the delay line's DC path element |
| `keigm/section.py` | one section of the delay line: rendering, its .ac and THD decks, the hand model by nodal equations and the coherent THD of a transient (`doc/delay_line.md`) |
| `keigm/dc_path.py` | the DC path element of the delay line: its bench at a corner, the n-well junction and gate-offset decks, R by hand and the window (`doc/delay_line.md`) |
| `keigm/spec.py` | the sizing specification with its hit-or-miss judgement |
| `keigm/sizing/` | the sizer along its steps: trials and verdicts (`trials.py`), the sizing benches in sessions or batch runs (`decks.py`), the seed and the hand prechecks (`prechecks.py`), the samplers and the search (`searching.py`), the candidates on mismatch through `signoff sim` (`candidates.py`), and the report, trials table and plot (`reporting.py`); `keigm size` itself is in `__init__.py` |
| `keigm/settling.py` | runs `benches/cm_step.sp` and judges the settling time of the output common mode against 4 us over the corners, a time-domain second reading of the CMFB loop's damping (`doc/sizing.md`, Search attempts) |
| `keigm/layout/estimate.py` | the cell area from the floorplan rows, without Magic, for the sizer |
| `keigm/layout/floorplan.py` and its steps | the band and row description and `arrange()` (`floorplan.py`), the cell rules (`rules.py`), device footprints read back from Magic (`footprints.py`), the placer (`placer.py`), wells, rings and rails (`rings.py`), pin stubs (`stubs.py`), the router (`router.py`) and the drawing with its spacing check (`drawing.py`) |
| `views/` | the committed views: `gmc_cell.sym` and `gmc_cell_tb.sch` (xschem), `gmc_cell.lef`, the Verilog-A model `gmc_cell.va` with its parameters per corner `gmc_cell_params.spice` and notes, and the datasheet `gmc_cell_datasheet.md` with its plots. signoff holds the symbol, testbench, LEF and parameters to the ones `make views` builds |
| `keigm/views/` | the generators of the views (`symbol.py`, `lef.py`, `model.py`, `datasheet.py`) |
| `specs/gmc_cell.toml` | the sizing specification: load, supply, sizing corners, rows with their design margins, hand prechecks |
| `design/gmc_cell/` | the adopted sizes, and the report, Pareto set and plot of the run that produced them |
| `benches/` | ngspice decks run by signoff (`diff_loop`, `cmfb_loop`, `op`, `startup`, `psrr`, `offset`, `cmrr`, `noise`, `swing`, `aggressor`), and `cm_step` and the delay line's `dc_path`, `section_ac` and `section_thd`, which signoff does not run yet |
| `keigm/checks/` | the project's own measurements that signoff runs as post scripts: `psrr_fft.py` reads the psrr bench's transient by a coherent FFT and prints its difference from the .ac figure, `swing.py` reads the swing bench's ramp and prints the output range where the DC gain holds 40 dB and where it stays within 1 dB of its peak, `model_match.py` compares the Verilog-A model with the transistors on the `diff_loop` and `op` benches at tt, ss_cold and ff_hot (1 dB of gain, 10 % of UGF, 5 degrees of phase margin, 10 mV of output common mode, 5 % of supply current), and `guard_ring.py` (KLayout Python, `make guard-ring`) passes only when a contacted p+ substrate ring tied to VSSA closes around every device of the GDS with no gap over 1 um |
| `tests/faults/` | the planted faults, each a patch that signoff applies to a copy |
| `studies/` | short studies whose output the design note quotes, each with its generator |
| `signoff/` | `gmc_cell.toml`, the copied locked limits and `pending`, the list of what is not met or not built |
| `doc/` | design notes (`gmc_cell.md`, `char.md` on the tables and the hand model, `sizing.md` on the sizer, `delay_line.md` on release 2 as far as it is built) and the design review table (`design_review.rst`) |
