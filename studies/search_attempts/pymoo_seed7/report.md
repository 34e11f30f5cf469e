# keigm size report, gmc_cell

Command: `keigm size specs/gmc_cell.toml --topology folded-cascode --cmfb diff-pair --sampler pymoo-nsga2 --trials 200 --seed 7 --workers 3 --candidates 0 --out build/search_only` (in a scratch clone of the project, the out folder given here from its root)

Started 2026-12-22 23:48 UTC, on vm, 8 cores (AMD EPYC), sources at commit 14c768f.

## Run

| Item | Value |
|---|---|
| specification | specs/gmc_cell.toml (limits from signoff/gmc_cell.limits.toml) |
| load | 1 pF per output |
| sizing corners | tt, ss, ss_cold, ff_hot |
| trials | 201 (the seed and 200 from the sampler) |
| rejected before simulation | 42 |
| rejected for area | 23 |
| rejected for cm sigma | 2 |
| rejected for current sigma | 15 |
| rejected for headroom | 2 |
| simulated | 159 |
| on target at every sizing corner | 17 |
| ngspice bench runs | 1908 |
| search time | 709 s |
| mismatch time | 0 s |
| total time | 709 s |

## Every row on 30 samples, the seed beside the winner

This run had no mismatch stage (--candidates 0).

## Seed

The seed takes gm/ID and L per role from the topology's seed values and the tail current at which the hand model gives the UGF target at ss_cold with the allowance for extraction and mismatch.

| Row | Limit | Target | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 46.7 | 52.12 dB | ss | +12.1 | hit |
| unity_gain_frequency | at least 10 MHz | 13.2 | 14.5 MHz | ss | +4.5 | hit |
| phase_margin | at least 55 deg | 63.4 | 81.12 deg | ff_hot | +26.1 | hit |
| cmfb_phase_margin | at least 45 deg | 82.1 | 79.28 deg | ff_hot | +34.3 | hit, off target |
| total_current | at most 60 uA | 52.5 | 51.27 uA | ff_hot | +8.73 | hit |

## Candidates on 30 mismatch samples at every locked corner

No candidate was run on mismatch (--candidates 0).

## Result

No candidate was run on mismatch, so this run wrote no sizes.toml.

