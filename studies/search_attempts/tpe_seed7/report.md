# keigm size report, gmc_cell

Command: `keigm size specs/gmc_cell.toml --topology folded-cascode --cmfb diff-pair --sampler tpe --trials 200 --seed 7 --workers 8`

Started 2026-12-22 22:49 UTC, on vm, 8 cores (AMD EPYC), sources at commit 36870f9.

## Run

| Item | Value |
|---|---|
| specification | specs/gmc_cell.toml (limits from signoff/gmc_cell.limits.toml) |
| load | 1 pF per output |
| sizing corners | tt, ss, ss_cold, ff_hot |
| trials | 201 (the seed and 200 from the sampler) |
| rejected before simulation | 143 |
| rejected for area | 43 |
| rejected for cm sigma | 6 |
| rejected for current sigma | 39 |
| rejected for headroom | 46 |
| rejected for offset sigma | 2 |
| rejected for sizing | 7 |
| simulated | 58 |
| on target at every sizing corner | 3 |
| ngspice bench runs | 696 |
| search time | 250 s |
| mismatch time | 1115 s |
| total time | 1366 s |

## Every row on 30 samples, the seed beside the winner

Every row of the lock (signoff/gmc_cell.limits.toml) on the worst of 30 mismatch samples at each of its locked corners, on the schematic at 1 pF per output, for the seed and trial 112 (the candidate with the greatest least relative margin on mismatch, not adopted). A miss gives its reason from the trial's hand figures at ss_cold.

| Row | Limit | Target | Seed, trial 0 | Trial 112 | Hand reason of a miss |
|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 46.7 | 50.82 dB at ss sample 26, hit | 46.2 dB at ss sample 12, hit, off target |  |
| unity_gain_frequency | at least 10 MHz | 13.2 | 13.86 MHz at ss sample 27, hit | 14.51 MHz at ss sample 13, hit |  |
| phase_margin | at least 55 deg | 63.4 | 80.98 deg at ff_hot sample 7, hit | 81.73 deg at ff_hot sample 27, hit |  |
| cmfb_phase_margin | at least 45 deg | 82.1 | 76.04 deg at ff sample 10, hit, off target | 85.67 deg at ff sample 16, hit |  |
| psrr_vdd_diff | at least 40 dB | 40 | 63.52 dB at ss_cold sample 8, hit | 54.8 dB at ss_cold sample 8, hit |  |
| psrr_methods_agree | at most 3 dB | 3 | 0.162 dB at ss sample 7, hit | 31.48 dB at ss_cold sample 30, MISSED | trial 112, the hand model has no PSRR figure |
| total_current | at most 60 uA | 52.5 | 52.7 uA at ff_hot sample 20, hit, off target | 54.01 uA at ff_hot sample 10, hit, off target |  |
| input_noise | at most 30 nV/rtHz | 30 | not run | not run | not run: judged without mismatch samples on the noise bench; keigm size runs the rows on 30 |
| offset_sigma | at most 2 mV | 2 | 2.139 mV at ss, sigma of 30, MISSED (stretch) | 1.862 mV at ss, sigma of 30, hit (stretch) | seed, hand offset sigma 1.95 mV at ss_cold |
| cm_error | at most 15 mV | 15 | 10.47 mV at ss_cold sample 26, hit (stretch) | 10.9 mV at ss_cold sample 1, hit (stretch) |  |
| swing | at least 0.8 V | 0.8 | not run | not run | not run: judged without mismatch samples on the swing bench; keigm size runs the rows on 30 |
| area | at most 15000 um2 | 15000 | not run | not run | not run: a figure of the layout, and the candidates run on the schematic |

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

Design in place (design/gmc_cell/sizes.toml), least relative margin on the binding rows +0.141:

| Row | Limit | Target | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 46.7 | 55.7 dB | ss sample 2 | +15.7 | hit |
| unity_gain_frequency | at least 10 MHz | 13.2 | 14.32 MHz | ss sample 14 | +4.32 | hit |
| phase_margin | at least 55 deg | 63.4 | 75.6 deg | ff_hot sample 2 | +20.6 | hit |
| cmfb_phase_margin | at least 45 deg | 82.1 | 79.62 deg | ff sample 12 | +34.6 | hit, off target |
| psrr_vdd_diff | at least 40 dB | 40 | 60.66 dB | ss_cold sample 8 | +20.7 | hit |
| psrr_methods_agree | at most 3 dB | 3 | 0.3565 dB | fs sample 20 | +2.64 | hit |
| total_current | at most 60 uA | 52.5 | 51.52 uA | ff_hot sample 2 | +8.48 | hit |
| offset_sigma | at most 2 mV | 2 | 2.144 mV | ss, sigma of 30 | -0.144 | MISSED (stretch); hand offset sigma 1.95 mV at ss_cold |
| cm_error | at most 15 mV | 15 | 8.532 mV | ss_cold sample 2 | +6.47 | hit (stretch) |
| input_noise | at most 30 nV/rtHz | 30 | | | | not run: judged without mismatch samples on the noise bench; keigm size runs the rows on 30 |
| swing | at least 0.8 V | 0.8 | | | | not run: judged without mismatch samples on the swing bench; keigm size runs the rows on 30 |
| area | at most 15000 um2 | 15000 | | | | not run: a figure of the layout, and the candidates run on the schematic |

### Trial 157: not adopted, its worst sample misses cmfb_phase_margin, psrr_methods_agree

Nominal worst at the sizing corners: 51.63 uA, 14.68 MHz, 47.50 dB, least relative margin +0.139.
Hand estimates at ss_cold: offset sigma 1.57 mV, current sigma 2.44 %, common-mode sigma 4.40 mV, CMFB headroom 0.108 V, area estimate 13669 um2.

Least relative margin on the binding rows -10.264.

| Row | Limit | Target | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 46.7 | 46.44 dB | ss sample 3 | +6.44 | hit, off target |
| unity_gain_frequency | at least 10 MHz | 13.2 | 14.1 MHz | ss sample 13 | +4.1 | hit |
| phase_margin | at least 55 deg | 63.4 | 81.92 deg | ff_hot sample 10 | +26.9 | hit |
| cmfb_phase_margin | at least 45 deg | 82.1 | -37.78 deg | ff_hot sample 2 | -82.8 | MISSED; the hand model has no figure of the CMFB loop |
| psrr_vdd_diff | at least 40 dB | 40 | 54.51 dB | ss_cold sample 8 | +14.5 | hit |
| psrr_methods_agree | at most 3 dB | 3 | 33.79 dB | ff sample 1 | -30.8 | MISSED; the hand model has no PSRR figure |
| total_current | at most 60 uA | 52.5 | 53.17 uA | ff_hot sample 10 | +6.83 | hit, off target |
| offset_sigma | at most 2 mV | 2 | 1.861 mV | ss, sigma of 30 | +0.139 | hit (stretch) |
| cm_error | at most 15 mV | 15 | 9.392 mV | ss_cold sample 17 | +5.61 | hit (stretch) |
| input_noise | at most 30 nV/rtHz | 30 | | | | not run: judged without mismatch samples on the noise bench; keigm size runs the rows on 30 |
| swing | at least 0.8 V | 0.8 | | | | not run: judged without mismatch samples on the swing bench; keigm size runs the rows on 30 |
| area | at most 15000 um2 | 15000 | | | | not run: a figure of the layout, and the candidates run on the schematic |

### Trial 112: not adopted, its worst sample misses psrr_methods_agree

Nominal worst at the sizing corners: 52.45 uA, 15.03 MHz, 47.16 dB, least relative margin +0.126.
Hand estimates at ss_cold: offset sigma 1.57 mV, current sigma 2.37 %, common-mode sigma 4.34 mV, CMFB headroom 0.115 V, area estimate 14279 um2.

Least relative margin on the binding rows -9.495.

| Row | Limit | Target | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 46.7 | 46.2 dB | ss sample 12 | +6.2 | hit, off target |
| unity_gain_frequency | at least 10 MHz | 13.2 | 14.51 MHz | ss sample 13 | +4.51 | hit |
| phase_margin | at least 55 deg | 63.4 | 81.73 deg | ff_hot sample 27 | +26.7 | hit |
| cmfb_phase_margin | at least 45 deg | 82.1 | 85.67 deg | ff sample 16 | +40.7 | hit |
| psrr_vdd_diff | at least 40 dB | 40 | 54.8 dB | ss_cold sample 8 | +14.8 | hit |
| psrr_methods_agree | at most 3 dB | 3 | 31.48 dB | ss_cold sample 30 | -28.5 | MISSED; the hand model has no PSRR figure |
| total_current | at most 60 uA | 52.5 | 54.01 uA | ff_hot sample 10 | +5.99 | hit, off target |
| offset_sigma | at most 2 mV | 2 | 1.862 mV | ss, sigma of 30 | +0.138 | hit (stretch) |
| cm_error | at most 15 mV | 15 | 10.9 mV | ss_cold sample 1 | +4.1 | hit (stretch) |
| input_noise | at most 30 nV/rtHz | 30 | | | | not run: judged without mismatch samples on the noise bench; keigm size runs the rows on 30 |
| swing | at least 0.8 V | 0.8 | | | | not run: judged without mismatch samples on the swing bench; keigm size runs the rows on 30 |
| area | at most 15000 um2 | 15000 | | | | not run: a figure of the layout, and the candidates run on the schematic |

### Trial 0: the seed, run on mismatch beside the winner, not on target at the sizing corners

Nominal worst at the sizing corners: 51.27 uA, 14.50 MHz, 52.12 dB, least relative margin +0.145.
Hand estimates at ss_cold: offset sigma 1.95 mV, current sigma 2.15 %, common-mode sigma 4.20 mV, CMFB headroom 0.111 V, area estimate 14613 um2.

Least relative margin on the binding rows +0.122.

| Row | Limit | Target | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 46.7 | 50.82 dB | ss sample 26 | +10.8 | hit |
| unity_gain_frequency | at least 10 MHz | 13.2 | 13.86 MHz | ss sample 27 | +3.86 | hit |
| phase_margin | at least 55 deg | 63.4 | 80.98 deg | ff_hot sample 7 | +26 | hit |
| cmfb_phase_margin | at least 45 deg | 82.1 | 76.04 deg | ff sample 10 | +31 | hit, off target |
| psrr_vdd_diff | at least 40 dB | 40 | 63.52 dB | ss_cold sample 8 | +23.5 | hit |
| psrr_methods_agree | at most 3 dB | 3 | 0.162 dB | ss sample 7 | +2.84 | hit |
| total_current | at most 60 uA | 52.5 | 52.7 uA | ff_hot sample 20 | +7.3 | hit, off target |
| offset_sigma | at most 2 mV | 2 | 2.139 mV | ss, sigma of 30 | -0.139 | MISSED (stretch); hand offset sigma 1.95 mV at ss_cold |
| cm_error | at most 15 mV | 15 | 10.47 mV | ss_cold sample 26 | +4.53 | hit (stretch) |
| input_noise | at most 30 nV/rtHz | 30 | | | | not run: judged without mismatch samples on the noise bench; keigm size runs the rows on 30 |
| swing | at least 0.8 V | 0.8 | | | | not run: judged without mismatch samples on the swing bench; keigm size runs the rows on 30 |
| area | at most 15000 um2 | 15000 | | | | not run: a figure of the layout, and the candidates run on the schematic |

## Result

No candidate met every binding row on its worst sample and beat the design in place, so this run wrote no sizes.toml.

