# Sizing gmc_cell

`keigm size` turns the specification into sizes of `gmc_cell` in the topology of `keigm/topology/folded_cascode.spice.j2`. It draws a design from gm/ID and L per device role and the branch currents, rejects by hand what cannot hold, simulates the rest at the sizing corners, and judges the best candidates on the lock's 30 mismatch samples at all seven corners before any of them may be adopted.

    keigm size specs/gmc_cell.toml --topology folded-cascode --cmfb diff-pair --sampler tpe --trials 200 --seed 7

`make size` runs exactly this command. The outputs go to `build/gmc_cell/`.

| File | Contents |
|---|---|
| `report.md` | the run (command, seed, start, machine and the commit of the sources), counts of rejected and simulated trials, run times, the seed's rows, every candidate tried on mismatch with each row's worst sample, and the result |
| `sizes.toml`, `gmc_cell.spice` | the adoptable candidate and its netlist, written only when a candidate beats the design in place |
| `trials.csv` | every trial with its origin, status, worst figures at the sizing corners, hand estimates and design variables |
| `pareto.csv`, `pareto.png` | the Pareto set of the trials on target (least worst current against greatest worst UGF), and the plot of current against UGF coloured by gain |

## Specification

`specs/gmc_cell.toml` names the load (1 pF per output), the supply, the corners each trial runs, the rows the search aims at, a design margin per row and the limits of the hand prechecks. The limits themselves come from the locked limits file. A margin is a search target on the safe side of a limit and never a change to it. `keigm/spec.py` refuses a garbled file, a missing or unknown key, a row the lock does not have, a restated limit that eases the lock, a negative margin, a corner outside the lock, a sizing corner list without tt, ss_cold and ff_hot, and a row whose bench has no deck yet.

Trials run on the schematic without mismatch at the sizing corners, so the margins hold what mismatch, extraction and the other corners take. Each margin is 1.2 times the measured gap between the adopted design's worst nominal schematic figure at the sizing corners (`studies/nominal_schematic.txt`, run of 21:28 UTC) and its worst extracted sample over the seven corners (signoff run of 2026-12-22 from 20:39 UTC), set over the project row of `signoff/gmc_cell.toml` where one exists and over the locked limit otherwise (`studies/margin_gap.py`). The factor 1.2 covers another draw and a design near the adopted one.

| Row | Nominal schematic, worst sizing corner | Worst extracted sample | Gap | Bar | Margin over the locked limit | First margin |
|---|---|---|---|---|---|---|
| dc_gain | 56.83 dB (ss) | 56.27 dB (ss #18) | 0.56 dB | 46 dB | 6.7 dB | 10 dB |
| unity_gain_frequency | 14.69 MHz (ss) | 12.85 MHz (ss #4) | 1.84 MHz | 11 MHz | 3.2 MHz | 3.5 MHz |
| phase_margin | 75.82 deg (ff_hot) | 68.81 deg (ff_hot #13) | 7.0 deg | 55 deg | 8.4 deg | 18 deg |
| cmfb_phase_margin | 82.80 deg (ff_hot) | 60.24 deg (ff #19) | 22.6 deg | 55 deg | 37.1 deg | 22 deg |
| total_current | 49.91 uA (ff_hot) | 51.18 uA (ff_hot #10) | 1.26 uA | 54 uA | 7.5 uA | 8 uA |

The first margins were two to three times the gaps of the hand design on gain and phase margin, and under the gap on the CMFB phase margin, which the layout's capacitance on the CMFB nodes takes (82.8 degrees nominal at ff_hot on the schematic, 64.4 on the extraction without mismatch at ff). The sizing corners are tt, ss, ss_cold and ff_hot, because the hand design had its least gain and UGF at ss and draws most at ff_hot.

## Design variables

The search works on 28 variables (`keigm/topology/folded_cascode.py`): gm/ID and L of each device role, the tail, output-branch, core, cascode-bias and CMFB currents, the core ratio, the CMFB degeneration and the compensation capacitor. The topology maps them to widths through the tables of `keigm char` at tt, role by role at its own nodes.

- The core diode `xmb1` is sized at its gm/ID, and `xmb2` is `core_ratio` times its width at the same L. The resistor `xrb` drops Vgs(mb1) - Vgs(mb2) at the core current.
- The folding sources are sized at their gm/ID, and their Vsd is Vdsat plus `headroom_fold`, which places the folding node and, through the PMOS cascode's Vsg, the gate bias `bpc`. The sinks and `bnc` follow the same way from `headroom_sink`.
- Mirrors take the Vgs of their reference and their own Vds, so a branch carries its current at tt in the drawn geometry.
- Bias diodes (`xmnc`, `xmpc`) take the shortest length from 1 to 20 um whose finger the kit allows.
- Finger counts follow the widest finger allowed per device, and the input pair keeps an even count for the common-centroid quad.

A design variable outside its range, a width under the kit's minimum or a lookup off the tables rejects the trial as not sized.

## Seed and hand prechecks

The seed sits at the middle of each role's gm/ID range, with the input pair at the top of its range for the offset and the CMFB cascodes and sinks higher for their headroom. Its CMFB pairs carry 1.3 uA at gm/ID 26 with 153 kohm of degeneration, its CMFB sinks are 6 um long and its compensation capacitors about 0.4 pF, chosen for a common-mode sigma under 4.5 mV (review finding N1) with the CMFB loop near 5 MHz at ff_hot. Its tail current is the one at which the hand model gives the UGF target at ss_cold times 1.2, the allowance for extraction and the worst of 30 samples.

The seed's MiM comes from the hand model of the CMFB loop (`handmodel.cmfb_loop`, doc/char.md). A grid of 19 values over the range of `c_comp` (0.1 to 1.0 pF) is tried at ff_hot and the spec's load, and the seed takes the value whose hand phase margin and gain margin stand furthest over their targets, each relative to its target (the row's target plus 2 degrees, and the gain margin row's target). A larger MiM raises the phase margin at the first crossing but lifts the Q of the pole pair of X, nb and the outputs, so the gain margin falls, and the grid finds the value between the two. The tail is drawn again at the chosen MiM, because the MiM loads the outputs. When no MiM of the range reaches both targets, the report says so under the seed.

The hand model judges every trial before simulation. Two kinds of precheck stand apart. A miss of a binding row's precheck or of a design rule rejects the trial. A miss of a stretch row's precheck (offset sigma, area, common-mode sigma) does not reject it. The trial is still simulated and may still be a candidate, but it ranks behind every trial that holds its stretch prechecks, and the report prints the miss.

| Precheck | Limit | Kind |
|---|---|---|
| Vds - Vdsat of every CMFB device at ss_cold | at least 0.1 V (finding R4) | rejects |
| supply-current sigma from threshold mismatch | at most 2.5 % (finding M1) | rejects |
| hand CMFB phase margin at ff_hot, least over every unity crossing | at least 78 degrees (the row's target less the 4 degrees that the hand loop may read over the bench) | rejects |
| hand CMFB gain margin at ff_hot | at least 7 dB (the target of the gain margin row) | rejects |
| input offset sigma, three terms | at most 2.5 mV | ranks (offset_sigma is a stretch row) |
| cell area from the floorplan rows | at most 15,000 um2 | ranks (the lock's stretch row) |
| output common-mode sigma from threshold mismatch at ss_cold | at most 4.5 mV (finding N1) | ranks (cm_error is a stretch row) |

The common-mode sigma comes from the linear budget of `keigm.mismatch`: a 1 mV gate step on every device of the rendered netlist, one ngspice operating point each, weighted by the catalogue's Avt over the square root of the gate area. It runs only on trials that pass the other prechecks and is skipped in the hand-model search for the starts, because it needs ngspice. A gate step that moves the operating point off the base solution (the CMFB has a second, dead DC point) is tried with the opposite sign. 4.5 mV is about a third of the 15 mV stretch row, so a sample past 15 mV lies beyond three sigma.

The current sigma is first order. The core's loop Vgs(mb1) = Vgs(mb2) + I rb turns a threshold step of the core devices into a core current step, every branch follows the core, and each mirror adds its own gm/ID times its threshold step. At tt on the hand design it reads 0.72 uA against 0.635 uA from `signoff sim ... op --samples 30` (`tests/test_sizing.py` holds the two within a factor of 1.5).

The area estimate (`keigm/layout/estimate.py`) arranges the devices in the floorplan's rows without Magic. A finger of a group takes its L plus 1.47 um, a native finger 1.40 um more, and a row's groups are 2.5 um apart. Rows stack with 38.5 um of channels and rails. These pitches were read off three drawn layouts (the hand design, the seed and the first sized design), and the estimate lies within 1.6 % of each. The offset target lies under the hand design's 2.8 mV but above the stretch row's 2 mV. In an earlier run of the sizer with a 2 mV precheck and the area precheck, the two candidates that held every binding row drew 52.4 and 53.4 uA on their worst samples against 50.1 uA of the hand design, and did not beat it.

## Search

The seed is trial 0. Before the sampler's own trials come 31 starts from a search on the hand model alone. It is a seeded TPE search of 1024 draws that minimises the hand supply current at ss_cold under every precheck, with the hand UGF at ss_cold at the seed's goal and the hand gain at ss_cold at least 3.5 dB over the gain target (the hand design's hand gain at ss_cold stood 3.3 dB over its worst sample at ss). This search holds the CMFB variables at the seed's and leaves them to the simulated search. The samplers then take over.

| Sampler | Package |
|---|---|
| `tpe` | Optuna's TPE sampler, multi-objective with constraints |
| `nsga2` | Optuna's NSGA-II sampler, population 32 |
| `pymoo-nsga2` | pymoo's NSGA-II, population 32, first population the seed and the starts (a seeded Latin hypercube fills any place they leave) |
| `random` | Optuna's random sampler, seeded; it ignores what it is told and serves as the baseline of the search |

The objectives are the worst supply current (least) and the worst UGF (greatest) over the sizing corners. Each spec row gives a constraint, its distance from the target relative to the limit. A rejected trial gets every constraint at one plus its distance past the prechecks, so the sampler learns which way is nearer. Trials go to the sampler eight at a time whatever the number of workers, so a run with the same seed repeats. The prechecks run in worker processes and the survivors in ngspice threads.

## Persistent sessions

Each worker keeps one session per sizing corner. A session is one interactive ngspice per bench (`ngspice -p`), loaded once with the corner's models and a netlist whose sizes are global parameters (one instance per device with `m` set to the finger count). A trial sets every parameter with `alterparam`, then `reset`, `destroy all` and the bench's control lines. One ngspice cannot hold the three benches, because ngspice keeps the deck that `alterparam` edits only for the circuit reset last.

The batch runner stays the reference. `tests/test_spice_session.py` runs one trial of each bench both ways after a first trial with other sizes, and every printed figure agrees exactly. The parametric netlist agrees with the rendered one (one instance per finger) within 4e-7.

`studies/size_backends.py` times the same 20 trials (the seed and its neighbours that pass the prechecks) both ways (`studies/size_backends.txt`, run of 2026-12-22 on this 8-core machine).

| Workers | Batch (trials per minute) | Sessions (trials per minute) | Ratio |
|---|---|---|---|
| 8 | 135.9 | 155.8 | 1.15 |
| 1 | 19.9 | 34.3 | 1.72 |

The plan expected a tenfold gain, because a batch run of the kit's `libs.tech/ngspice` library spends about 6 s loading it. The combined library that keigm uses loads in about 0.35 s, and `reset` re-parses the whole deck in memory, so a session saves about half of each run (0.155 s against 0.376 s for `diff_loop`). With eight workers the start of 24 sessions takes most of that back over only 20 trials.

The gain we count on is the one measured here, 1.15 times with eight workers and 1.72 times with one, and we no longer plan on a tenfold gain from sessions. Sessions stay the default because they are never slower.

We also tried InSpice 1.5, the maintained fork of PySpice, as a third backend. Each worker is a process of its own with one libngspice, which reads signoff's settings from the `.spiceinit` of its run folder, and every run sources the same deck as the batch runner. `studies/size_inspice.py` runs 20 trials (the seed and the first of 889 neighbours that pass today's prechecks) at the four sizing corners through batch runs, sessions and InSpice (`studies/size_inspice.txt`, run of 2026-12-22 from 22:23 UTC on this 8-core machine under a load average of 9 to 13 from other jobs).

| Workers | Batch | Sessions | InSpice | Sessions to batch | InSpice to batch |
|---|---|---|---|---|---|
| 8 | 52.8 | 56.8 | 41.1 | 1.07 | 0.78 |
| 1 | 15.2 | 27.2 | 2.0 | 1.79 | 0.13 |

The figures are trials per minute. All 640 figures agree exactly with the batch runner at both worker counts, and every InSpice log shows the hsa mode. InSpice is slower all the same. Every run parses the deck and the model library afresh, as a batch run does, and a libngspice grows slower with every deck it has loaded (0.31 s for the first `op` run, 0.57 s for the thirtieth). Interactive ngspice slows in the same way when it sources a deck again and again, so the cause lies in ngspice and not in InSpice. We keep batch runs as the reference and sessions as the default, and do not adopt InSpice, so the project does not depend on it and CI does not install it. InSpice 1.6.3 does not import on Python 3.11 (an f-string that only Python 3.12 parses), so the study ran on 1.5. `tests/test_size_inspice.py` tests the study's comparison of figures, not InSpice itself.

`studies/size_backends.py` no longer runs at the present sources: only 7 of its 201 neighbours pass today's prechecks, the common-mode sigma among them, so its figures above are those of its run before that precheck and with three sizing corners.

## Candidates on mismatch

The trials on target at every sizing corner form the Pareto set. Those that hold every stretch precheck come first, and each group is ordered by its least margin relative to each limit. The first five are tried in turn. Each runs every row of the lock and every project row of `signoff/gmc_cell.toml` with the samples the row asks for (30 for the sampled rows, none for `input_noise` and `swing`) at each of its corners, through `signoff sim CONFIG BENCH --schematic` with a configuration that keigm writes beside the candidate. It carries the project's bench entries whole (post scripts and `as_printed` included) and the project's rows. The values come from signoff's `values.csv` and keigm judges them with the same code as the trials. A row that sweeps a parameter (the start-up rows over the ramp) is judged at each value of it. A sample that gives no value (a measure that finds nothing) counts as a miss of its row. The area comes from the hand estimate, since the candidates have no layout.

A candidate runs the psrr bench first, then the loop benches and the operating point, and stops at the first bench where a binding or project row misses, because it can no longer be adopted. The design in place and the seed run every bench.

A candidate is adopted when it holds every binding row and every project row on its worst sample, keeps every stretch row that the design in place holds, and beats the design in place's least relative margin on the lock's binding rows. A design in place that fails a precheck sets no bar, so a precheck added later can replace it with a candidate of less margin that holds it. The report gives each trial run on mismatch its guaranteed FOM, the worst-sample UGF times the load over the worst-sample current, and sets the two ends of the UGF against current trade among the simulated trials (the best UGF at 60 uA, the least current at 10 MHz) beside the hand model of the seed.

The seed always runs on mismatch as well, on target or not, and the report tables every row for the seed beside the winner. When no trial is on target at the sizing corners, the trial with the greatest least relative margin there runs in place of a winner and is never adopted. A sigma row (offset_sigma) is read from signoff's sigma at each corner. Each miss carries a reason from the trial's hand figures at ss_cold, and a project row takes the reason of the locked row of its figure. For the UGF and the current it is the Gm that the UGF target needs into the hand model's output capacitance (2 pi UGF C), and the supply that follows when the tail grows at the pair's gm/ID.

The load of the specification reaches the sizing benches through their `.param cload`, the hand model through its output capacitance, and `signoff sim` through `--at cload=4p` wherever a bench declares another load than the specification's. Runs whose out folder lies outside `build/` keep their ngspice and signoff work under `build/size/`, because signoff reads its paths from the project root.

The reader of signoff's values failed on the sigma line of `offset_sigma` from the moment `benches/offset.sp` existed, so `make size` stopped at its candidates between that change and this one. The sizing runs quoted above predate the offset bench.

## Check and the table-swap fault

`--check ROW` runs only the seed (`--trials 0`), simulates it at tt and exits 1 when the row misses its target, the locked limit plus the spec's design margin. It judges the target as signoff's project rows hold the design's own margin over the locked limits.

`tests/faults/tables_swapped.patch` hands out the pfet tables for `nfet_01v8_lvt` and the nfet tables for `pfet_01v8_lvt`. The `[[fault]]` entry `tables_swapped` runs `make size-check`'s command on the patched copy. The clean seed gives 58.08 dB at tt against the 50 dB target. The swapped one gives 41.32 dB (faults check of the signoff run named in `doc/gmc_cell.md`), which still passes the locked 40 dB and therefore points at the target. Since the seed draws its MiM from the hand CMFB loop, the swapped seed no longer reaches the gain check. On the swapped tables no MiM from 0.1 to 1 pF gives a CMFB loop without an unstable pole at ff_hot, and `keigm size` exits 2 with that reason before it simulates, while the clean seed reads 58.06 dB (faults check of a signoff run at commit dc9fff7, 2026-12-23 12:24 UTC, which failed the fault on its old expected line). The entry now expects the sizer's reason. The earlier faults run after the seed rule landed was cut off with its machine, so the change went unseen until this run.

CI builds the full tables at tt, ss_cold and ff_hot (`make char-ci`), because the seed and the swapped seed look up lengths and finger widths that the adopted netlist does not hold. The nfet tables now run to L = 20 um, the catalogue's limit, so that the swapped lookup of the PMOS lengths stays on the table.

## Adopted run

`make size` ran on 2026-12-22 from 07:00 UTC on this machine (8 cores of an AMD EPYC), with the common-mode sigma precheck, and took 8 min 2 s of wall time (249 s of search and 233 s on mismatch), against the plan's budget of 20 minutes on 8 cores. Its report is `design/gmc_cell/report.md`, with `trials.csv`, `pareto.csv` and `pareto.png` beside it, all written by that run.

| Item | Count |
|---|---|
| trials | 201, the seed and 200 from TPE |
| rejected before simulation | 162 (headroom 58, area 44, current sigma 37, not sized 16, offset sigma 6, common-mode sigma 1) |
| simulated at the four sizing corners | 39 |
| on target at every sizing corner | 4 |

The design in place was then trial 0 of the run of 02:54 UTC below. It failed the new precheck (6.87 mV at ss_cold) and set no bar. Trial 14, the first candidate, held every binding row on its worst schematic sample at the seven corners (least relative margin +0.140, the current at ff_hot) and was adopted. It reads 4.22 mV of common-mode sigma, 1.95 mV of offset sigma, 2.15 % of current sigma and 0.113 V of CMFB headroom at ss_cold by hand, and 14,747 um2 by the area estimate. The worst samples of trial 0 and trial 14 are tabled in `doc/gmc_cell.md` (Sizing run).

After the run the PMOS cascodes m5 and m6 were lengthened by hand from L 0.89 to 1.5 um at the same gm/ID, for the gain at ff, 1.08 V, 85 °C, a crossing that the sizing corners do not hold (`doc/gmc_cell.md`, Crossings). The header of `design/gmc_cell/sizes.toml` records the change, and a new `make size` would overwrite it.

The same command ran again after the adoption, with trial 14 in place. Every trial came out the same, and no candidate beat the design in place, so it adopted nothing. `design/gmc_cell/sizes.toml` of that adoption writes some lengths with float artifacts (8.040000000000001); the lengths are now rounded on their grid before they are written, and the rendered netlist reads 8.04.

### Earlier run: trial 0

`make size` ran first on 2026-12-22 from 02:54 UTC, without the common-mode sigma precheck, and took 5 min 16 s. The same command ran again at 03:40 UTC at commit 1a80e2f, with `--in-place tests/cases/sizes_hand.toml`, because after adoption the design in place is the seed itself. Every trial came out the same as in the first run, and it adopted trial 0 again in 6 min 4 s.

| Item | Count |
|---|---|
| hand-model draws for the starts that passed every precheck at the goals | 173 of 1024 |
| trials | 201, the seed and 200 from TPE |
| rejected before simulation | 140 (headroom 65, area 47, current sigma 13, offset sigma 9, not sized 6) |
| simulated at the four sizing corners | 61 |
| on target at every sizing corner | 1, the seed |

Only the seed reached every target at the sizing corners, so the Pareto set held the seed alone, and the 200 trials found nothing better. The seed then ran on 30 samples at the seven corners, and so did the hand design in place.

The other two samplers ran the same 200 trials with seed 7 and no mismatch step on the sizer of that run (`--candidates 0`, outputs under `build/`), on 2026-12-22 on this machine.

| Sampler | Rejected by hand | Simulated | On target | Search time |
|---|---|---|---|---|
| `tpe` (the run of 02:54 UTC) | 140 | 61 | 1 | 201 s |
| `nsga2` | 169 | 32 | 1 | 207 s |
| `pymoo-nsga2` | 76 | 125 | 4 | 258 s |

pymoo's NSGA-II breeds its offspring from the seed and the starts, so it stays in the narrow region that passes the prechecks and found three more trials on target. Each of them has a smaller least relative margin than the seed (+0.195, +0.200 and +0.181 against +0.204), so the seed would still be the first candidate.

The seed beat the hand design on the least relative margin, which the current set in both, and it kept 0.110 V on every CMFB device at ss_cold where the hand design kept 0.063 V. It was adopted and signed off, until a 300-sample draw found its common-mode tail (finding N1) and the run of 07:00 UTC replaced it.

Earlier runs of the same command, on earlier states of the sizer that this note does not describe, taught three things. Without the area precheck the adopted candidate drew 232.9 x 137.8 um (32,107 um2), because its core ratio and folding-source length widened the second band. Candidates judged at tt, ss_cold and ff_hot alone missed their gain at ss (85 °C), which is why ss is a sizing corner. And candidates on target at the sizing corners could still fail on mismatch: in three of them a few samples fell to a gain of 10 to 18 dB or gave no CMFB margin at all, and the mismatch step rejected them.


## Search quality

`studies/search_quality.py` runs each sampler's search alone (`--candidates 0`), 200 trials after the seed for seeds 7, 11 and 23, with the prechecks of `keigm size` and the first margins (now `tests/cases/gmc_cell_spec_first_margins.toml`), and tables what each precheck and target removed (`studies/search_quality.txt`, run of 2026-12-22 from 21:55 UTC in a clean clone, 58 min with seven workers). The random sampler is Optuna's, seeded, as a baseline.

| Sampler | Simulated of 201, by seed 7, 11, 23 | On target | Of them the sampler's own | First own trial on target |
|---|---|---|---|---|
| `tpe` | 39, 57, 47 | 4, 1, 0 | 1, 1, 0 | 114, 154, none |
| `nsga2` | 32, 32, 32 | 3, 0, 0 | 0, 0, 0 | none |
| `pymoo-nsga2` | 118, 133, 138 | 33, 18, 0 | 30, 18, 0 | 34, 47, none |
| `random` | 32, 32, 32 | 3, 0, 0 | 0, 0, 0 | none |

Three findings follow from it.

- The hand prechecks reject every one of the random sampler's own 507 draws and every one of Optuna NSGA-II's, so both simulate only the seed and the 31 starts that the hand screen picks. Of the 2217 trials that could be sized, 1254 fail the area estimate (294 on that alone), 780 the CMFB headroom, 778 the current sigma and 613 the offset sigma. Only pymoo's NSGA-II, which breeds from the seed and the starts, and TPE, which learns from each rejection's distance past its precheck, keep simulating.
- Of the 662 simulated trials off target, 375 miss the gain target of 50 dB (275 on it alone, by a median 1.9 dB) and 382 the current target of 52 uA (283 alone, by 2.6 uA). The UGF and the phase margins almost never bind. These two targets held 10 dB and 8 uA of margin, against a measured gap of 0.56 dB and 1.26 uA.
- The seed itself is off target at the first margins by 0.04 uA (52.04 uA at ff_hot, as in the adopted run of 07:00 UTC), so the seed of the present sizer is not the seed that finding N6 counted as the only trial on target.

## Search attempts

We then changed what the study shows: the margins come from measurement (under Specification), which opens the gain and the current and closes the CMFB phase margin, and two attempts use the sampler that stays in the region that passes the prechecks. Each attempt is a full `keigm size` run at 1 pF with its candidates on 30 samples at the seven corners on the schematic, the seed beside them, and the design in place as the bar. Reports and trials are under `studies/search_attempts/`.

| Attempt | Sampler and seed | Simulated | On target (the sampler's own) | Candidates tried on mismatch | Outcome |
|---|---|---|---|---|---|
| 1, run of 22:49 UTC | `tpe`, 7 | 58 | 3 (3) | 157, 112, then the seed | 157 misses `cmfb_phase_margin` on one sample (-37.8 degrees, ff_hot #2) and `psrr_methods_agree` (33.8 dB, 112 of 210 samples outside), 112 misses `psrr_methods_agree` (31.5 dB, 101 outside) |
| 2, run of 23:15 UTC | `pymoo-nsga2`, 7 | 159 | 17 (17) | 142, stopped during its psrr bench | 142 holds every other binding row with a least relative margin of +0.115, under the seed's +0.122, whatever its PSRR |
| 3, run of 23:15 UTC | `pymoo-nsga2`, 11 | 155 | 75 (73) | 160, 131, stopped after them | 160 misses `psrr_methods_agree` (34.5 dB, 105 outside), 131 misses it too (38.1 dB, 87 outside); on the other binding rows they hold +0.184 and +0.171 |
| 4, run of 2026-12-23 08:29 UTC | `tpe`, 7 | 88 | 9 (6) | 25, 197, then the seed | 25 misses `startup_settled` on 16 of 420 runs (sample 16 at every corner), 197 misses `psrr_margin` (53.96 dB, ff sample 7), the seed misses `startup_settled` on 2 of 420 |
| 4, baseline, run of 2026-12-23 08:29 UTC | `random`, 7 | 36 | 3 (0) | 25, then the seed | as in the `tpe` run |

The seed runs beside the candidates with a least relative margin of +0.122 on the schematic samples (the current at ff_hot binds), and the design in place holds +0.141. The search now finds trials of its own on target at every sizing corner, so the margins were the first thing in its way. But every candidate tried on mismatch misses `psrr_methods_agree`, where the transient PSRR disagrees with the .ac figure on about half of the samples, in either direction. In trial 160's fs sample 13 the .ac reads 95.4 dB and the transient 60.9 dB. The candidates' CMFB loops read 87 to 95 degrees of phase margin at the sizing corners, over the seed's 79, and their gain sits close to the new target (47.2 to 50.0 dB against 46.7). The next subsection traces the disagreement to an oscillation of the common-mode loop near 10 MHz, which every trial on target of the three attempts carries without mismatch.

Attempts 2 and 3 were stopped after one and two candidates for the session's time, and their trial tables come from the same commands rerun with `--candidates 0`, which repeat their searches exactly. The rows printed for each candidate are in `studies/search_attempts/candidates.txt`. After three recorded attempts no candidate beats the seed on 30 samples at seven corners, nothing was adopted, and `keigm:search_gain` stands in `signoff/pending`.

### The candidates' common mode oscillates

The disagreement of the two PSRR methods is neither a drift nor a wrong start of the transient. The common-mode loop of every trial on target in the three attempts oscillates near 10 MHz without mismatch, and the `cmfb_loop` bench does not see it, because it reads the phase margin at the first unity crossing of the loop gain only.

`studies/cm_settling.py` traced it (`studies/cm_settling.txt`, run of 2026-12-23 from 03:52 UTC at commit 36b94df, three ngspice at a time). It draws trial 160 of the third attempt again from its variables and runs `signoff sim CONFIG psrr --schematic --corner fs --samples 30` on it. This repeats the recorded miss exactly (34.53 dB at fs sample 13, 22 of 30 samples outside), so the sizes are the searched ones. It then runs the deck of sample 13, with its mismatch, under another control block.

- The transient starts on the operating point of the .ac analyses. Its first point equals the .op on every node, with the supply sine and without it, so no nodeset, second DC solution or start of the sine is involved.
- With the 10 mV sine, the output common mode grows from the 0.6 mV of the ripple to 82 mV peak to peak at 4 us, and from 5 us on it holds a limit cycle of 145 to 148 mV peak to peak. X swings by 273 to 279 mV, nb by 137 mV and xd by 63 mV, while the bias nodes of the core and the cascodes (nbt, bp, bpc, bnc) carry only the ripple. The FFT record of 4 to 12 us lies wholly inside the cycle, and the transient figure reads its leakage into the 1 MHz bin.
- Without the sine, the same sample sits on its operating point, and a mode at 10.96 MHz grows out of the numerical noise with an exponent of +1.57e6 /s (a factor of e every 0.64 us), the same on X, nb, xd and the output common mode, largest on X. It reaches the limit cycle after 11 us. The operating point is unstable, so the .ac figures describe a state that the circuit does not keep.
- `cmfb_loop` on the same sample reads 3.03 MHz and 89.3 degrees at the first crossing. The loop gain then dips to -3.9 dB at 6.3 MHz, rises to +3.9 dB at 10 MHz and crosses unity twice more, near 8.9 and 11.2 MHz, where the phase has fallen to -194 degrees.

The mode belongs to the current-buffer compensation of the CMFB amplifier. Each output's capacitor returns its current through nb and the cascode xnb into X, and X drives the sinks m9 and m10 back onto the outputs. One change at a time on the netlist at tt shows what sets it.

| Change at tt | adopted, settle_us | adopted, cmfb_loop pm_deg | trial 160, settle_us | trial 160, cmfb_loop pm_deg |
|---|---|---|---|---|
| as drawn | 3.37 | 87.0 | 7.90 | 89.6 |
| 50 fF more on X | 0.99 | 83.3 | 5.46 | 86.9 |
| 200 fF more on X | 0.57 | 70.9 | 0.80 | 77.6 |
| 50 fF more on nb | 7.90 | 88.2 | 7.90 | 90.9 |
| compensation capacitors at half | 0.44 | 48.3 | 0.68 | 56.1 |
| compensation capacitors at twice | 7.90 | 99.9 | 7.90 | 100.0 |

Capacitance on X damps the mode, and capacitance on nb or a larger compensation capacitor makes it grow. The phase margin that `cmfb_loop` reads moves the other way. Every change that damps the ringing lowers it, and the doubled capacitor reads 100 degrees on a cell that oscillates. A settling time of 7.90 us means that the cell never settles in the run.

The design in place carries the same mode, damped just enough. After a 1 mV step on VCM its common mode rings as below, fitted from 0.6 to 4 us.

| Corner | adopted, f (MHz) | adopted, damping ratio | adopted, settle_us | seed, f (MHz) | seed, damping ratio | seed, settle_us |
|---|---|---|---|---|---|---|
| tt | 11.05 | 0.014 | 3.37 | 10.81 | 0.075 | 0.63 |
| ss | 9.70 | 0.031 | 1.72 | 9.33 | 0.086 | 0.62 |
| ss_cold | 9.85 | 0.017 | 3.01 | 9.72 | 0.077 | 0.69 |
| ff_hot | 11.97 | 0.028 | 1.60 | 11.56 | 0.081 | 0.58 |

Over the three attempts, all 95 trials on target hold a limit cycle at tt and at ss_cold without mismatch, 41 of them at all four sizing corners. Their worst CMFB phase margin at the sizing corners reads 83.5 to 95.6 degrees. The seed reads 79.3 degrees, under the target of 82.1 degrees that the margin of 37.1 degrees sets. The first-crossing figure rises as the damping falls (table above), so that target favours the resonance. But the trials simulated off target oscillate as well, whatever margin the search read. Of 274, 268 hold a limit cycle at tt and 4 settle within 4 us.

| CMFB phase margin read by the search (deg) | Trials off target | Settle within 4 us at tt | Limit cycle at tt |
|---|---|---|---|
| -180 to 0 | 14 | 0 | 14 |
| 0 to 80 | 1 | 0 | 0 |
| 80 to 82.1 | 1 | 0 | 1 |
| 82.1 to 85 | 13 | 1 | 12 |
| 85 to 90 | 182 | 3 | 178 |
| 90 to 180 | 63 | 0 | 63 |

The margin of 37.1 degrees was set from the gap between 82.8 degrees on the nominal schematic and 60.2 degrees on the worst extracted sample (under Specification). The layout adds capacitance on the CMFB nodes, which lowers the first-crossing figure in the same way as the 50 fF on X above, so part of that gap may be the layout damping the mode rather than a loss of margin. We have not run `cm_step` on the extraction.

#### Settling figure for the sizer

`benches/cm_step.sp` steps VCM by 1 mV at 100 ns in the unity feedback of `diff_loop`, with the tolerances of the psrr bench and trapezoidal integration, which does not damp the ringing. It prints `settle_us`, the last time at which the common mode lies more than 1 % of the step from its mean over 7 to 8 us, counted from the end of the step, and `tail_pp_uv`, its peak to peak over the last 2 us. A cell that never settles reads 7.90 us. One run takes about 2 s. `keigm/settling.py` runs the bench and judges the longest time over the corners against 4 us, the time that the psrr bench gives its transient before the FFT record.

| Function | Use |
|---|---|
| `settling.judge(figures, corners, limit_us=4.0)` | judges `{corner: {"cm_step.settle_us": value}}`, as `Trial.figures` holds them, and returns `Settling(value, corner, limit, hit, distance)` with the longest time, its corner and `(value - limit) / limit`. A missing corner or figure, or a time that is not a finite number of at least zero, raises `SettlingError` |
| `settling.run(sizes, corner, folder, load_pf=1.0)` | one batch run of the bench on sizes (a table or a sizes file) at a kit corner, with a time-out of 300 s, and returns `settle_us` and `tail_pp_uv`. Sizes that do not render, a missing bench, an ngspice error, a missing figure and the time-out raise `SettlingError` |
| `settling.check(sizes, corners, folder, load_pf=1.0)` | `run` at each corner of `{name: kit corner}` and `judge`, returning the verdict and the figures |

The sizer reads the same damping in the frequency domain instead, where it costs no extra run. `benches/cmfb_loop.sp` now takes the phase margin as the least over the first and the last falling unity crossing, at 200 points a decade so that the phase stays continuous across the pair, and prints the gain margin, how far the loop stays under 0 dB wherever its phase is past -180 degrees. The project row `cmfb_gain_margin` holds 6 dB on 30 samples at seven corners, and the sizing spec judges it at the sizing corners with 1 dB of margin. On the mended bench the design in place reads 13.1 degrees and 1.36 dB on the nominal schematic at tt, where the loop crosses 0 dB again at 10.8 MHz, and 60.3 degrees and 2.62 dB on its worst extracted sample (ff), a single crossing, because the layout's capacitance on X damps the pair. The hand CMFB loop matches the bench within 0.87 dB of gain margin once it carries the drain's share of the channel charge (doc/char.md, CMFB loop), so the sizer rejects a trial on it before simulation and draws the seed's MiM and degeneration from it.

`tests/test_settling.py` holds the bench to a behavioural pole pair at 10 MHz whose hand settling time lies just under and just past the limit (3.904 and 4.103 us), to a growing mode and a fast one, and refuses a missing corner, a garbled figure, garbled or missing sizes, a bench without its load, a run without its printed figure, a crash and the time-out. On the cell at tt the design in place reads 3.37 us, the seed 0.63 us and trial 160 7.90 us.

On 30 samples the design in place settles on every sample, in 2.27 to 4.27 us at tt and ss_cold, with one sample past 4 us (tt sample 23). Trial 160 never settles on any of its 30 samples at fs, where `psrr_methods_agree` passes 8 of them, so the PSRR row catches the oscillation only where its leakage happens to reach the 1 MHz bin.

With this figure none of the 95 trials on target of the three attempts would have stayed on target, and only the seed and the design in place are known to hold it. The search needs the figure and a new look at the CMFB phase-margin row before its next attempt. Reading the margin at every crossing of `cmfb_loop` would need a finer frequency grid, because on 40 points per decade the phase of a sharp resonance can turn by more than 180 degrees between two points, and ngspice's `cph` then unwraps it the wrong way.

### Attempt 4

Attempt 4 ran after the CMFB loop was mended in the search. The sizer judges the gain margin, the hand CMFB loop rejects a trial before simulation, the seed takes its MiM and degeneration from the hand loop, stretch prechecks rank trials instead of rejecting them, and each candidate runs every row of the lock and of the project. The command was `keigm size specs/gmc_cell.toml --topology folded-cascode --cmfb diff-pair --sampler tpe --trials 200 --seed 7 --workers 4`, and the same with `--sampler random` as its baseline, both at commit a8317cb from 08:29 UTC on 2026-12-23, sharing the machine's eight cores. Reports and trials are in `studies/search_attempts/attempt4_tpe_seed7/` and `attempt4_random_seed7/`, and the rows of each candidate in `studies/search_attempts/candidates.txt`.

The oscillation is gone from the candidates. Trial 25 holds 7.05 dB of CMFB gain margin on its worst sample and the seed 9.31 dB, and `psrr_methods_agree` reads 0.046 and 0.037 dB against the 30 to 38 dB of the earlier attempts. The design in place, run beside them, now reads 8.25 degrees on the locked `cmfb_phase_margin` row on the schematic (sf sample 23, 130 of 210 samples under 45 degrees) and 1.04 dB of gain margin, so it fails the sizer's precheck and sets no bar. Its extracted cell still passes, because the layout damps the pair (review table, N11). A hand change of its CMFB devices has since mended it (doc/gmc_cell.md, CMFB loop mend), and it reads 70.3 degrees and 7.38 dB on 30 schematic samples at seven corners. The search was not run again on the mended design.

The binding miss has moved to start-up. `benches/startup.sp` counts the cell as settled only with its output common mode within 15 mV of VCM, so the stretch row `cm_error` binds through `startup_settled`. Trial 25 reads 16.97 mV on ss_cold sample 16, and its start-up fails on sample 16 at every corner and both ramps. The seed reads 15.53 mV on ss_cold sample 26 and fails there. The hand model saw it coming, with a common-mode sigma of 8.28 mV for trial 25 and 6.93 mV for the seed against the precheck's 4.5 mV, but that precheck now ranks instead of rejecting, and every trial on target misses it. The design in place holds 8.53 mV. The degeneration that damps the CMFB pair (300 kohm in the seed) also lowers the pair's gm, so the loads' mismatch reaches the output common mode with less correction. Damping and common-mode accuracy trade against each other through the same resistor.

| Figure, worst of 30 samples at seven corners, schematic | Design in place | Seed | Trial 25 (screened start) | Trial 197 (`tpe`) |
|---|---|---|---|---|
| least relative margin on the binding rows | -0.817 | +0.122 | +0.225 | psrr_margin missed first |
| guaranteed FOM (MHz pF/mA) | 278 | 263 | 358 | not measured |
| CMFB phase margin (deg) | 8.25 | 82.2 | 79.7 | not run |
| CMFB gain margin (dB) | 1.04 | 9.31 | 7.05 | not run |
| cm_error (mV) | 8.53 | 15.53 | 16.97 | not run |
| start-up runs not settled | 0 of 420 | 2 of 420 | 16 of 420 | not run |
| psrr_margin (dB) | 60.66 | 63.64 | 56.62 | 53.96 |
| area by hand (um2) | 14747 | 18663 | 30656 | 28161 |

Neither sampler reached a candidate that holds every locked and project row within its 200 trials, so the count of trials to the first such candidate is not reached in either. The `tpe` sampler simulated 56 of its own 169 trials, and 6 of them reached the target at every sizing corner. The random sampler simulated 4 of its own 169 (the rest failed a hand precheck, mostly CMFB headroom and sizes outside the tables) and none reached the target. Both runs share the seed and the 31 screened starts, and trial 25, a screened start, led both fronts. After four recorded attempts `keigm:search_gain` stands in `signoff/pending`. The next attempt needs the common-mode sigma as a hard precheck, since the start-up bench binds it, and a seed rule that draws the degeneration against both the gain margin and the common-mode sigma.

The committed reports give the hand figures beside the UGF against current trade as this run printed them (48.53 MHz at 60 uA and 24.3 uA for 10 MHz), which took the hand supply at ss_cold against the worst corner's current. The report now scales the hand supply by the seed's simulated ratio of its worst current to its current at ss_cold.

## Re-size for 4 pF

`specs/gmc_cell_4pf.toml` differs from the 1 pF file only in the load, and `make size-4pf` runs the same search with it into `design/gmc_cell_4pf/`.

### Hand estimate

The differential loop of gmc_cell has no compensation capacitor of its own. The load at each output sets the dominant pole, so the UGF is the input pair's gm over the whole capacitance at an output. At 1 pF that is 1.63 pF on the extracted cell: the load, 0.47 pF of the cell's own output and input capacitance (the Verilog-A model's parameters at tt) and 0.15 pF of wiring, which is the ratio of the nominal schematic UGF at ss to the extracted one (14.69 against 13.30 MHz). At 4 pF it is 4.63 pF. The adopted design's worst extracted sample gives 12.85 MHz at ss, so 10 MHz at 4 pF needs 2.21 times its gm, and the design's own 11 MHz 2.43 times. The CMFB's 0.4 pF compensation sits in the common-mode loop and does not enter this sum.

At the same gm/ID the pair's current scales with its gm. Today the two input devices carry 19.1 uA at tt, the two cascode branches 6.1 uA, and the CMFB and the bias 13.5 uA, 38.7 uA in all, and the worst corner (ff_hot) draws 1.32 times tt. The hand estimate at 4 pF is then:

| Goal | gm over today's | Current at tt | Current at the worst corner | Against |
|---|---|---|---|---|
| 10 MHz (locked) | 2.21 | 61.8 uA | 81.7 uA | 60 uA (locked) |
| 11 MHz (the design's own) | 2.43 | 66.0 uA | 87.3 uA | 54 uA (the design's own) |

Held to 60 uA at the worst corner, the pair gets 25.7 uA at tt and the UGF falls to about 6.1 MHz. Even at the pair's highest useful gm/ID (26 /V, its value at ss_cold, against 22 /V at tt) the 10 MHz design still draws some 73 uA at the worst corner. The hand model therefore expects the re-size to miss the UGF row or the current row, and cannot meet both, so the report must print one of them as missed. The tail current of the search space also tops out at 30 uA, under the 42 uA that 10 MHz needs, so we expect the UGF to be the row that misses. The other rows have no reason to miss by hand, except that the CMFB loop sees four times the load and nothing in the hand model describes it.

### The run

`make size-4pf` ran on 2026-12-22 from 23:00 UTC at commit 0f7d0b6 with four workers (`--workers 4`, the rest of the machine busy), and took 15 min (375 s of search, 528 s on mismatch). Its report, trials, Pareto set and plot are in `design/gmc_cell_4pf/`. Of the 201 trials, 200 were rejected by hand (area 69, current sigma 65, headroom 44, offset sigma 10, cm sigma 7, not sized 5), the seed among them for an area estimate of 17,021 um2. Trial 122 was the only one simulated, and nothing was on target, so the seed and trial 122 ran on 30 samples at the seven corners and nothing was adopted. The table sets the 4 pF seed beside the 1 pF seed of the run of 22:49 UTC on the same margins (`studies/search_attempts/tpe_seed7/report.md`), worst of 30 schematic samples.

| Row | Limit | 1 pF, seed | 4 pF, seed | 4 pF, trial 122 | Hand reason of the 4 pF misses |
|---|---|---|---|---|---|
| dc_gain | 40 dB | 50.82 dB, hit | 50.86 dB, hit | 46.43 dB, hit | |
| unity_gain_frequency | 10 MHz | 13.86 MHz, hit | 6.885 MHz (ss), missed | 5.411 MHz (ss_cold), missed | 13.2 MHz needs 381 uS into 4.59 pF, and the seed has 219 uS |
| phase_margin | 55 deg | 80.98 deg, hit | 85.25 deg, hit | 87.43 deg, hit | |
| cmfb_phase_margin | 45 deg | 76.04 deg, hit | 34.02 deg (ff), missed | 33.62 deg (ff), missed | the hand model has no figure of the CMFB loop |
| psrr_vdd_diff | 40 dB | 63.52 dB, hit | 65.76 dB, hit | 62.67 dB, hit | |
| psrr_methods_agree | 3 dB | 0.162 dB, hit | 0.027 dB, hit | 0.179 dB, hit | |
| total_current | 60 uA | 52.70 uA, hit | 68.72 uA (ff_hot), missed | 67.76 uA (ff_hot), missed | the UGF target needs 56 uA at ss_cold, 1.45 times the seed's |
| offset_sigma (stretch) | 2 mV | 2.139 mV, missed | 1.804 mV, hit | 2.216 mV, missed | |
| cm_error (stretch) | 15 mV | 10.47 mV, hit | 11.16 mV, hit | 8.569 mV, hit | |
| input_noise, swing (stretch), area (stretch) | | not run | not run | not run | judged without samples or on the layout |

As the hand estimate expected, the re-size cannot hold the UGF and the current together at 4 pF. The seed reaches only 6.9 MHz while it draws 68.7 uA, because its tail stops at the 30 uA top of the search space, and every trial that would carry more fails the hand prechecks. The CMFB phase margin, which the hand model does not describe, falls from 76 to 34 degrees at ff. We have not traced that loss. The CMFB amplifier's 0.4 pF compensation was set for 1 pF, and four times the load would move the output pole of the common-mode loop down towards the amplifier's own, which would explain it. These three rows stay missed at 4 pF, and release 1 is the 1 pF cell.

### The re-size with the hand CMFB loop

Since the sizer carries the hand CMFB loop (its MiM and degeneration drawn by the seed rule, and a trial with an unstable pole, too little margin or too little gain margin rejected before simulation), the re-size was run again. `make size-4pf`'s command with `--workers 2` ran twice at once on commit 2975de2 from 11:55 UTC, in two clones of that commit. The reports say "with changes not committed" because the run writes its trials and Pareto set into `design/gmc_cell_4pf/` before the report. The two reports are equal line for line except the three lines of search, mismatch and total time (1216 and 1219 s, 3118 and 3129 s), and the trials, the Pareto set and the plot are equal byte for byte. One of them is `design/gmc_cell_4pf/`. The same command at seed 11 ran on commit 8eeaa8b from 09:26 UTC, whose sizer, specs and benches are those of 2975de2, and its report and tables are in `studies/search_attempts/4pf_tpe_seed11/`.

| Figure | Seed 7 | Seed 11 |
|---|---|---|
| trials rejected by hand (of 201) | 101: headroom 42, sizing 35, current sigma 15, CMFB loop 9 | 123: headroom 69, current sigma 25, CMFB loop 19, sizing 10 |
| simulated, on target at every sizing corner | 100, none | 78, none |
| run on 30 samples at seven corners | the seed and trial 74 | the seed and trial 161 |
| cmfb_phase_margin, seed (locked 45 deg) | 84.12 deg (ff sample 11), hit | 84.12 deg (ff sample 11), hit |
| cmfb_phase_margin, best trial | 84.29 deg (ff_hot sample 26), hit | 80.63 deg (ff sample 4), hit |
| cmfb_gain_margin, seed and best trial (design 6 dB) | 16.0 and 16.4 dB, hit | 16.0 and 8.60 dB, hit |
| unity_gain_frequency, seed and best trial (10 MHz) | 6.56 and 6.96 MHz, missed | 6.56 and 7.69 MHz, missed |
| total_current, seed and best trial (60 uA) | 68.72 and 68.94 uA, missed | 68.72 and 70.73 uA, missed |
| guaranteed FOM, seed and best trial | 382 and 404 MHz pF/mA | 382 and 435 MHz pF/mA |
| best worst UGF at 60 uA (nominal, sizing corners) | trial 137, 6.73 MHz at 58.9 uA | trial 186, 6.22 MHz at 58.9 uA |
| least worst current at 10 MHz | no simulated trial reaches 10 MHz | no simulated trial reaches 10 MHz |

Both runs print `cmfb_phase_margin` hit for every trial on mismatch, where the run of 2026-12-22 read 34 deg at ff for the seed. The seed's MiM now follows the load, since the seed rule draws it from the hand loop at 4 pF. The trade of UGF against current sits where the hand estimate put it. The hand model gives 6.11 MHz at 60 uA and needs 81.9 uA for 10 MHz, and the best simulated trials at 60 uA reach 6.73 and 6.22 MHz. The search space's tail current stops at 30 uA, so no trial reaches the 42 uA that 10 MHz needs, and the least-current end stays empty. The seed and both best trials also miss the stretch rows `cm_error` (29.9 to 31.4 mV at ss_cold by the seed and trial 74) and `area`, and the seed and trial 74 miss `startup_settled`, because the start-up bench counts a cell as settled only within 15 mV of its common mode. Trial 161 holds both. None of this changes the 1 pF cell.
