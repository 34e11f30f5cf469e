# keigm size report, gmc_cell

Command: `keigm size specs/gmc_cell_4pf.toml --topology folded-cascode --cmfb diff-pair --sampler tpe --trials 200 --seed 7 --out design/gmc_cell_4pf --in-place '' --workers 4`

Started 2026-12-22 23:00 UTC, on vm, 8 cores (AMD EPYC), sources at commit 0f7d0b6.

## Run

| Item | Value |
|---|---|
| specification | specs/gmc_cell_4pf.toml (limits from signoff/gmc_cell.limits.toml) |
| load | 4 pF per output |
| sizing corners | tt, ss, ss_cold, ff_hot |
| trials | 201 (the seed and 200 from the sampler) |
| rejected before simulation | 200 |
| rejected for area | 69 |
| rejected for cm sigma | 7 |
| rejected for current sigma | 65 |
| rejected for headroom | 44 |
| rejected for offset sigma | 10 |
| rejected for sizing | 5 |
| simulated | 1 |
| on target at every sizing corner | 0 |
| ngspice bench runs | 12 |
| search time | 375 s |
| mismatch time | 528 s |
| total time | 903 s |

## Every row on 30 samples, the seed beside the winner

Every row of the lock (signoff/gmc_cell.limits.toml) on the worst of 30 mismatch samples at each of its locked corners, on the schematic at 4 pF per output, for the seed and trial 122 (not on target at the sizing corners, the trial with the greatest least relative margin there, not adopted). A miss gives its reason from the trial's hand figures at ss_cold.

| Row | Limit | Target | Seed, trial 0 | Trial 122 | Hand reason of a miss |
|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 46.7 | 50.86 dB at ss sample 20, hit | 46.43 dB at ss sample 12, hit, off target |  |
| unity_gain_frequency | at least 10 MHz | 13.2 | 6.885 MHz at ss sample 16, MISSED | 5.411 MHz at ss_cold sample 29, MISSED | seed, by hand 7.6 MHz at ss_cold, Gm 219 uS into 4.59 pF, and 13.2 MHz needs Gm = 2 pi UGF C = 381 uS; trial 122, by hand 5.9 MHz at ss_cold, Gm 169 uS into 4.55 pF, and 13.2 MHz needs Gm = 2 pi UGF C = 377 uS |
| phase_margin | at least 55 deg | 63.4 | 85.25 deg at ff_hot sample 24, hit | 87.43 deg at ff sample 14, hit |  |
| cmfb_phase_margin | at least 45 deg | 82.1 | 34.02 deg at ff sample 19, MISSED | 33.62 deg at ff sample 26, MISSED | seed, the hand model has no figure of the CMFB loop; trial 122, the hand model has no figure of the CMFB loop |
| psrr_vdd_diff | at least 40 dB | 40 | 65.76 dB at ss sample 10, hit | 62.67 dB at ss sample 11, hit |  |
| psrr_methods_agree | at most 3 dB | 3 | 0.02724 dB at ss_cold sample 5, hit | 0.1786 dB at fs sample 10, hit |  |
| total_current | at most 60 uA | 52.5 | 68.72 uA at ff_hot sample 24, MISSED | 67.76 uA at ff_hot sample 20, MISSED | seed, the hand model needs 56 uA at ss_cold for the UGF target of 13.2 MHz at 4 pF (Gm 381 uS into 4.59 pF, a tail of 40.9 uA at the pair's gm/ID of 26.0), 1.45 times the 38.3 uA that it gives this trial there; trial 122, the hand model needs 55 uA at ss_cold for the UGF target of 13.2 MHz at 4 pF (Gm 377 uS into 4.55 pF, a tail of 38.7 uA at the pair's gm/ID of 25.1), 1.63 times the 33.7 uA that it gives this trial there |
| input_noise | at most 30 nV/rtHz | 30 | not run | not run | not run: judged without mismatch samples on the noise bench; keigm size runs the rows on 30 |
| offset_sigma | at most 2 mV | 2 | 1.804 mV at ff_hot, sigma of 30, hit (stretch) | 2.216 mV at ff_hot, sigma of 30, MISSED (stretch) | trial 122, hand offset sigma 2.04 mV at ss_cold |
| cm_error | at most 15 mV | 15 | 11.16 mV at ss_cold sample 5, hit (stretch) | 8.569 mV at ss_cold sample 29, hit (stretch) |  |
| swing | at least 0.8 V | 0.8 | not run | not run | not run: judged without mismatch samples on the swing bench; keigm size runs the rows on 30 |
| area | at most 15000 um2 | 15000 | not run | not run | not run: a figure of the layout, and the candidates run on the schematic |

## Seed

The seed takes gm/ID and L per role from the topology's seed values and the tail current at which the hand model gives the UGF target at ss_cold with the allowance for extraction and mismatch.

Seed rejected before simulation: area: 17021 um2 estimated (most 15000 um2).

## Candidates on 30 mismatch samples at every locked corner

No trial was on target at every sizing corner, so trial 122, the one with the greatest least relative margin there (-0.418), ran on mismatch in place of a winner.

### Trial 122: not on target at the sizing corners, run in place of a winner, not adopted

Nominal worst at the sizing corners: 65.53 uA, 5.82 MHz, 47.40 dB, least relative margin -0.418.
Hand estimates at ss_cold: offset sigma 2.04 mV, current sigma 2.46 %, common-mode sigma 4.34 mV, CMFB headroom 0.123 V, area estimate 14864 um2.

Least relative margin on the binding rows -0.459.

| Row | Limit | Target | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 46.7 | 46.43 dB | ss sample 12 | +6.43 | hit, off target |
| unity_gain_frequency | at least 10 MHz | 13.2 | 5.411 MHz | ss_cold sample 29 | -4.59 | MISSED; by hand 5.9 MHz at ss_cold, Gm 169 uS into 4.55 pF, and 13.2 MHz needs Gm = 2 pi UGF C = 377 uS |
| phase_margin | at least 55 deg | 63.4 | 87.43 deg | ff sample 14 | +32.4 | hit |
| cmfb_phase_margin | at least 45 deg | 82.1 | 33.62 deg | ff sample 26 | -11.4 | MISSED; the hand model has no figure of the CMFB loop |
| psrr_vdd_diff | at least 40 dB | 40 | 62.67 dB | ss sample 11 | +22.7 | hit |
| psrr_methods_agree | at most 3 dB | 3 | 0.1786 dB | fs sample 10 | +2.82 | hit |
| total_current | at most 60 uA | 52.5 | 67.76 uA | ff_hot sample 20 | -7.76 | MISSED; the hand model needs 55 uA at ss_cold for the UGF target of 13.2 MHz at 4 pF (Gm 377 uS into 4.55 pF, a tail of 38.7 uA at the pair's gm/ID of 25.1), 1.63 times the 33.7 uA that it gives this trial there |
| offset_sigma | at most 2 mV | 2 | 2.216 mV | ff_hot, sigma of 30 | -0.216 | MISSED (stretch); hand offset sigma 2.04 mV at ss_cold |
| cm_error | at most 15 mV | 15 | 8.569 mV | ss_cold sample 29 | +6.43 | hit (stretch) |
| input_noise | at most 30 nV/rtHz | 30 | | | | not run: judged without mismatch samples on the noise bench; keigm size runs the rows on 30 |
| swing | at least 0.8 V | 0.8 | | | | not run: judged without mismatch samples on the swing bench; keigm size runs the rows on 30 |
| area | at most 15000 um2 | 15000 | | | | not run: a figure of the layout, and the candidates run on the schematic |

### Trial 0: the seed, run on mismatch beside the winner, not on target at the sizing corners

Rejected before simulation: area: 17021 um2 estimated (most 15000 um2).
Hand estimates at ss_cold: offset sigma 1.53 mV, current sigma 2.16 %, CMFB headroom 0.111 V, area estimate 17021 um2.

Least relative margin on the binding rows -0.312.

| Row | Limit | Target | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 46.7 | 50.86 dB | ss sample 20 | +10.9 | hit |
| unity_gain_frequency | at least 10 MHz | 13.2 | 6.885 MHz | ss sample 16 | -3.12 | MISSED; by hand 7.6 MHz at ss_cold, Gm 219 uS into 4.59 pF, and 13.2 MHz needs Gm = 2 pi UGF C = 381 uS |
| phase_margin | at least 55 deg | 63.4 | 85.25 deg | ff_hot sample 24 | +30.3 | hit |
| cmfb_phase_margin | at least 45 deg | 82.1 | 34.02 deg | ff sample 19 | -11 | MISSED; the hand model has no figure of the CMFB loop |
| psrr_vdd_diff | at least 40 dB | 40 | 65.76 dB | ss sample 10 | +25.8 | hit |
| psrr_methods_agree | at most 3 dB | 3 | 0.02724 dB | ss_cold sample 5 | +2.97 | hit |
| total_current | at most 60 uA | 52.5 | 68.72 uA | ff_hot sample 24 | -8.72 | MISSED; the hand model needs 56 uA at ss_cold for the UGF target of 13.2 MHz at 4 pF (Gm 381 uS into 4.59 pF, a tail of 40.9 uA at the pair's gm/ID of 26.0), 1.45 times the 38.3 uA that it gives this trial there |
| offset_sigma | at most 2 mV | 2 | 1.804 mV | ff_hot, sigma of 30 | +0.196 | hit (stretch) |
| cm_error | at most 15 mV | 15 | 11.16 mV | ss_cold sample 5 | +3.84 | hit (stretch) |
| input_noise | at most 30 nV/rtHz | 30 | | | | not run: judged without mismatch samples on the noise bench; keigm size runs the rows on 30 |
| swing | at least 0.8 V | 0.8 | | | | not run: judged without mismatch samples on the swing bench; keigm size runs the rows on 30 |
| area | at most 15000 um2 | 15000 | | | | not run: a figure of the layout, and the candidates run on the schematic |

## Result

No trial was on target at every sizing corner, so none was a candidate and this run wrote no sizes.toml.

