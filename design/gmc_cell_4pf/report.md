# keigm size report, gmc_cell

Command: `keigm size specs/gmc_cell_4pf.toml --topology folded-cascode --cmfb diff-pair --sampler tpe --trials 200 --seed 7 --workers 2 --out design/gmc_cell_4pf --in-place ''`

Started 2026-12-23 11:55 UTC, on vm, 8 cores (AMD EPYC), sources at commit 2975de2 with changes not committed.

## Run

| Item | Value |
|---|---|
| specification | specs/gmc_cell_4pf.toml (limits from signoff/gmc_cell.limits.toml) |
| load | 4 pF per output |
| sizing corners | tt, ss, ss_cold, ff_hot |
| trials | 201 (the seed and 200 from the sampler) |
| rejected before simulation | 101 |
| rejected for cmfb gain margin | 1 |
| rejected for cmfb margin | 4 |
| rejected for cmfb unstable | 4 |
| rejected for current sigma | 15 |
| rejected for headroom | 42 |
| rejected for sizing | 35 |
| simulated | 100 |
| simulated although a stretch precheck missed (ranked behind) | 100 |
| on target at every sizing corner | 0 |
| ngspice bench runs | 1200 |
| search time | 1216 s |
| mismatch time | 3118 s |
| total time | 4334 s |

## Every row on 30 samples, the seed beside the winner

Every row of the lock (signoff/gmc_cell.limits.toml) on the worst of 30 mismatch samples at each of its locked corners, on the schematic at 4 pF per output, for the seed and trial 74 (not on target at the sizing corners, the trial with the greatest least relative margin there, not adopted). A miss gives its reason from the trial's hand figures at ss_cold.

| Row | Limit | Target | Seed, trial 0 | Trial 74 | Hand reason of a miss |
|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 46.7 | 50.76 dB at ss sample 21, hit | 50.33 dB at ss sample 10, hit |  |
| unity_gain_frequency | at least 10 MHz | 13.2 | 6.563 MHz at ss sample 16, MISSED | 6.962 MHz at ss sample 3, MISSED | seed, by hand 7.2 MHz at ss_cold, Gm 219 uS into 4.82 pF, and 13.2 MHz needs Gm = 2 pi UGF C = 400 uS; trial 74, by hand 7.8 MHz at ss_cold, Gm 237 uS into 4.82 pF, and 13.2 MHz needs Gm = 2 pi UGF C = 399 uS |
| phase_margin | at least 55 deg | 63.4 | 85.43 deg at ff_hot sample 24, hit | 84.47 deg at ff_hot sample 7, hit |  |
| cmfb_phase_margin | at least 45 deg | 82.1 | 84.12 deg at ff sample 11, hit | 84.29 deg at ff_hot sample 26, hit |  |
| psrr_vdd_diff | at least 40 dB | 40 | 61.51 dB at ss sample 10, hit | 63.57 dB at ss sample 26, hit |  |
| psrr_methods_agree | at most 3 dB | 3 | 0.03055 dB at ss_cold sample 5, hit | 0.02764 dB at ss_cold sample 18, hit |  |
| total_current | at most 60 uA | 52.5 | 68.72 uA at ff_hot sample 24, MISSED | 68.94 uA at ff_hot sample 12, MISSED | seed, the hand model needs 58 uA at ss_cold for the UGF target of 13.2 MHz at 4 pF (Gm 400 uS into 4.82 pF, a tail of 42.9 uA at the pair's gm/ID of 26.0), 1.51 times the 38.3 uA that it gives this trial there; trial 74, the hand model needs 54 uA at ss_cold for the UGF target of 13.2 MHz at 4 pF (Gm 399 uS into 4.82 pF, a tail of 36.7 uA at the pair's gm/ID of 27.4), 1.38 times the 39.1 uA that it gives this trial there |
| input_noise | at most 30 nV/rtHz | 30 | 17.92 nV/rtHz at ss, hit (stretch) | 17.91 nV/rtHz at ss, hit (stretch) |  |
| offset_sigma | at most 2 mV | 2 | 1.805 mV at ff_hot, sigma of 30, hit (stretch) | 1.246 mV at ss, sigma of 30, hit (stretch) |  |
| cm_error | at most 15 mV | 15 | 29.92 mV at ss_cold sample 5, MISSED (stretch) | 31.35 mV at ss_cold sample 26, MISSED (stretch) | seed, hand common-mode sigma 12.61 mV at ss_cold, so three sigma is 37.8 mV; trial 74, hand common-mode sigma 12.30 mV at ss_cold, so three sigma is 36.9 mV |
| swing | at least 0.8 V | 0.8 | 0.6571 V at ss, MISSED (stretch) | 0.7259 V at ss, MISSED (stretch) | seed, no hand figure of this row; trial 74, no hand figure of this row |
| area | at most 15000 um2 | 15000 | 31636 um2 at the hand area estimate, MISSED (stretch) | 32596 um2 at the hand area estimate, MISSED (stretch) | seed, area estimate 31636 um2; trial 74, area estimate 32596 um2 |
| dc_gain_margin | at least 46 dB | 46 | 50.76 dB at ss sample 21, hit | 50.33 dB at ss sample 10, hit |  |
| ugf_margin | at least 11 MHz | 11 | 6.563 MHz at ss sample 16, MISSED | 6.962 MHz at ss sample 3, MISSED | seed, by hand 7.2 MHz at ss_cold, Gm 219 uS into 4.82 pF, and 13.2 MHz needs Gm = 2 pi UGF C = 400 uS; trial 74, by hand 7.8 MHz at ss_cold, Gm 237 uS into 4.82 pF, and 13.2 MHz needs Gm = 2 pi UGF C = 399 uS |
| current_margin | at most 54 uA | 54 | 68.72 uA at ff_hot sample 24, MISSED | 68.94 uA at ff_hot sample 12, MISSED | seed, the hand model needs 58 uA at ss_cold for the UGF target of 13.2 MHz at 4 pF (Gm 400 uS into 4.82 pF, a tail of 42.9 uA at the pair's gm/ID of 26.0), 1.51 times the 38.3 uA that it gives this trial there; trial 74, the hand model needs 54 uA at ss_cold for the UGF target of 13.2 MHz at 4 pF (Gm 399 uS into 4.82 pF, a tail of 36.7 uA at the pair's gm/ID of 27.4), 1.38 times the 39.1 uA that it gives this trial there |
| cmfb_loop_gain | at least 40 dB | 40 | 68.24 dB at ss sample 20, hit | 73.88 dB at ss sample 27, hit |  |
| cmfb_phase_margin_design | at least 55 deg | 55 | 84.12 deg at ff sample 11, hit | 84.29 deg at ff_hot sample 26, hit |  |
| cmfb_gain_margin | at least 6 dB | 7 | 16.02 dB at ff_hot sample 27, hit | 16.42 dB at tt sample 18, hit |  |
| psrr_matched | at least 80 dB | 80 | 232.7 dB at ff_hot, hit | 221.7 dB at ss, hit |  |
| psrr_margin | at least 55 dB | 55 | 61.51 dB at ss sample 10, hit | 63.57 dB at ss sample 26, hit |  |
| startup_settled | at least 1  | 1 | 0  at tt ramp=100n sample 5, MISSED | 0  at tt ramp=100n sample 6, MISSED | seed, no hand figure of this row; trial 74, no hand figure of this row |
| startup_time | at most 20 us | 20 | 25 us at tt ramp=100n sample 5, MISSED | 25 us at tt ramp=100n sample 6, MISSED | seed, no hand figure of this row; trial 74, no hand figure of this row |
| cmrr_low_frequency | at least 60 dB | 60 | 68.18 dB at ss sample 2, hit | 67.64 dB at ss sample 14, hit |  |
| cmrr_1mhz | at least 60 dB | 60 | 68.41 dB at ss sample 2, hit | 68.58 dB at ss sample 14, hit |  |
| aggressor_disturbance | at most 0.002 mV | 0.002 | 4.825e-05 mV at ff sample 10, hit | 6.292e-05 mV at ff sample 17, hit |  |
| offset_worst | at most 8 mV | 8 | 4.267 mV at ff_hot sample 6, hit | 2.746 mV at ss_cold sample 18, hit |  |
| swing_margin | at least 0.92 V | 0.92 | 1.045 V at ff_hot sample 5, hit | 1.076 V at ff_hot sample 8, hit |  |
| swing_skew | at most 25 mV | 25 | 7.558 mV at ss sample 15, hit | 8.453 mV at ss sample 19, hit |  |
| swing_low_supply | at least 0.55 V | 0.55 | 0.569 V at ss sample 21, hit | 0.5787 V at ss sample 10, hit |  |
| guaranteed FOM | | | 382 MHz pF/mA | 404 MHz pF/mA | worst-sample UGF times the load over the worst-sample current |

## Seed

The seed takes gm/ID and L per role from the topology's seed values and the tail current at which the hand model gives the UGF target at ss_cold with the allowance for extraction and mismatch.

| Row | Limit | Target | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 46.7 | 52.24 dB | ss | +12.2 | hit |
| unity_gain_frequency | at least 10 MHz | 13.2 | 6.711 MHz | ss | -3.29 | MISSED |
| phase_margin | at least 55 deg | 63.4 | 85.52 deg | ff_hot | +30.5 | hit |
| cmfb_phase_margin | at least 45 deg | 82.1 | 84.83 deg | ff_hot | +39.8 | hit |
| total_current | at most 60 uA | 52.5 | 65.8 uA | ff_hot | -5.8 | MISSED |
| cmfb_gain_margin | at least 6 dB | 7 | 16.54 dB | ff_hot | +10.5 | hit |

## Candidates on 30 mismatch samples at every locked corner

No trial was on target at every sizing corner, so trial 74, the one with the greatest least relative margin there (-0.284), ran on mismatch in place of a winner.

### Trial 74: not on target at the sizing corners, run in place of a winner, not adopted

Nominal worst at the sizing corners: 67.23 uA, 7.16 MHz, 52.42 dB, least relative margin -0.284.
Hand estimates at ss_cold: offset sigma 1.37 mV, current sigma 1.91 %, common-mode sigma 12.30 mV, CMFB headroom 0.106 V, CMFB phase margin at ff_hot 84.9 deg, area estimate 32596 um2.
Stretch prechecks missed, so ranked behind the trials that hold them: area, 32596 um2 estimated (most 15000 um2); cm sigma, 12.30 mV by hand at ss_cold (most 4.5 mV).

Least relative margin on the binding rows -0.304, guaranteed FOM 404 MHz pF/mA.

| Row | Limit | Target | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 46.7 | 50.33 dB | ss sample 10 | +10.3 | hit |
| unity_gain_frequency | at least 10 MHz | 13.2 | 6.962 MHz | ss sample 3 | -3.04 | MISSED; by hand 7.8 MHz at ss_cold, Gm 237 uS into 4.82 pF, and 13.2 MHz needs Gm = 2 pi UGF C = 399 uS |
| phase_margin | at least 55 deg | 63.4 | 84.47 deg | ff_hot sample 7 | +29.5 | hit |
| cmfb_phase_margin | at least 45 deg | 82.1 | 84.29 deg | ff_hot sample 26 | +39.3 | hit |
| psrr_vdd_diff | at least 40 dB | 40 | 63.57 dB | ss sample 26 | +23.6 | hit |
| psrr_methods_agree | at most 3 dB | 3 | 0.02764 dB | ss_cold sample 18 | +2.97 | hit |
| total_current | at most 60 uA | 52.5 | 68.94 uA | ff_hot sample 12 | -8.94 | MISSED; the hand model needs 54 uA at ss_cold for the UGF target of 13.2 MHz at 4 pF (Gm 399 uS into 4.82 pF, a tail of 36.7 uA at the pair's gm/ID of 27.4), 1.38 times the 39.1 uA that it gives this trial there |
| input_noise | at most 30 nV/rtHz | 30 | 17.91 nV/rtHz | ss | +12.1 | hit (stretch) |
| offset_sigma | at most 2 mV | 2 | 1.246 mV | ss, sigma of 30 | +0.754 | hit (stretch) |
| cm_error | at most 15 mV | 15 | 31.35 mV | ss_cold sample 26 | -16.4 | MISSED (stretch); hand common-mode sigma 12.30 mV at ss_cold, so three sigma is 36.9 mV |
| swing | at least 0.8 V | 0.8 | 0.7259 V | ss | -0.0741 | MISSED (stretch); no hand figure of this row |
| area | at most 15000 um2 | 15000 | 32596 um2 | the hand area estimate | -17596 | MISSED (stretch); area estimate 32596 um2 |
| dc_gain_margin | at least 46 dB | 46 | 50.33 dB | ss sample 10 | +4.33 | hit |
| ugf_margin | at least 11 MHz | 11 | 6.962 MHz | ss sample 3 | -4.04 | MISSED; by hand 7.8 MHz at ss_cold, Gm 237 uS into 4.82 pF, and 13.2 MHz needs Gm = 2 pi UGF C = 399 uS |
| current_margin | at most 54 uA | 54 | 68.94 uA | ff_hot sample 12 | -14.9 | MISSED; the hand model needs 54 uA at ss_cold for the UGF target of 13.2 MHz at 4 pF (Gm 399 uS into 4.82 pF, a tail of 36.7 uA at the pair's gm/ID of 27.4), 1.38 times the 39.1 uA that it gives this trial there |
| cmfb_loop_gain | at least 40 dB | 40 | 73.88 dB | ss sample 27 | +33.9 | hit |
| cmfb_phase_margin_design | at least 55 deg | 55 | 84.29 deg | ff_hot sample 26 | +29.3 | hit |
| cmfb_gain_margin | at least 6 dB | 7 | 16.42 dB | tt sample 18 | +10.4 | hit |
| psrr_matched | at least 80 dB | 80 | 221.7 dB | ss | +142 | hit |
| psrr_margin | at least 55 dB | 55 | 63.57 dB | ss sample 26 | +8.57 | hit |
| startup_settled | at least 1  | 1 | 0  | tt ramp=100n sample 6 | -1 | MISSED; no hand figure of this row |
| startup_time | at most 20 us | 20 | 25 us | tt ramp=100n sample 6 | -5 | MISSED; no hand figure of this row |
| cmrr_low_frequency | at least 60 dB | 60 | 67.64 dB | ss sample 14 | +7.64 | hit |
| cmrr_1mhz | at least 60 dB | 60 | 68.58 dB | ss sample 14 | +8.58 | hit |
| aggressor_disturbance | at most 0.002 mV | 0.002 | 6.292e-05 mV | ff sample 17 | +0.00194 | hit |
| offset_worst | at most 8 mV | 8 | 2.746 mV | ss_cold sample 18 | +5.25 | hit |
| swing_margin | at least 0.92 V | 0.92 | 1.076 V | ff_hot sample 8 | +0.156 | hit |
| swing_skew | at most 25 mV | 25 | 8.453 mV | ss sample 19 | +16.5 | hit |
| swing_low_supply | at least 0.55 V | 0.55 | 0.5787 V | ss sample 10 | +0.0287 | hit |

### Trial 0: the seed, run on mismatch beside the winner, not on target at the sizing corners

Nominal worst at the sizing corners: 65.80 uA, 6.71 MHz, 52.24 dB, least relative margin -0.329.
Hand estimates at ss_cold: offset sigma 1.53 mV, current sigma 2.16 %, common-mode sigma 12.61 mV, CMFB headroom 0.111 V, CMFB phase margin at ff_hot 85.0 deg, area estimate 31636 um2.
Stretch prechecks missed, so ranked behind the trials that hold them: area, 31636 um2 estimated (most 15000 um2); cm sigma, 12.61 mV by hand at ss_cold (most 4.5 mV).

Least relative margin on the binding rows -0.344, guaranteed FOM 382 MHz pF/mA.

| Row | Limit | Target | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 46.7 | 50.76 dB | ss sample 21 | +10.8 | hit |
| unity_gain_frequency | at least 10 MHz | 13.2 | 6.563 MHz | ss sample 16 | -3.44 | MISSED; by hand 7.2 MHz at ss_cold, Gm 219 uS into 4.82 pF, and 13.2 MHz needs Gm = 2 pi UGF C = 400 uS |
| phase_margin | at least 55 deg | 63.4 | 85.43 deg | ff_hot sample 24 | +30.4 | hit |
| cmfb_phase_margin | at least 45 deg | 82.1 | 84.12 deg | ff sample 11 | +39.1 | hit |
| psrr_vdd_diff | at least 40 dB | 40 | 61.51 dB | ss sample 10 | +21.5 | hit |
| psrr_methods_agree | at most 3 dB | 3 | 0.03055 dB | ss_cold sample 5 | +2.97 | hit |
| total_current | at most 60 uA | 52.5 | 68.72 uA | ff_hot sample 24 | -8.72 | MISSED; the hand model needs 58 uA at ss_cold for the UGF target of 13.2 MHz at 4 pF (Gm 400 uS into 4.82 pF, a tail of 42.9 uA at the pair's gm/ID of 26.0), 1.51 times the 38.3 uA that it gives this trial there |
| input_noise | at most 30 nV/rtHz | 30 | 17.92 nV/rtHz | ss | +12.1 | hit (stretch) |
| offset_sigma | at most 2 mV | 2 | 1.805 mV | ff_hot, sigma of 30 | +0.195 | hit (stretch) |
| cm_error | at most 15 mV | 15 | 29.92 mV | ss_cold sample 5 | -14.9 | MISSED (stretch); hand common-mode sigma 12.61 mV at ss_cold, so three sigma is 37.8 mV |
| swing | at least 0.8 V | 0.8 | 0.6571 V | ss | -0.143 | MISSED (stretch); no hand figure of this row |
| area | at most 15000 um2 | 15000 | 31636 um2 | the hand area estimate | -16636 | MISSED (stretch); area estimate 31636 um2 |
| dc_gain_margin | at least 46 dB | 46 | 50.76 dB | ss sample 21 | +4.76 | hit |
| ugf_margin | at least 11 MHz | 11 | 6.563 MHz | ss sample 16 | -4.44 | MISSED; by hand 7.2 MHz at ss_cold, Gm 219 uS into 4.82 pF, and 13.2 MHz needs Gm = 2 pi UGF C = 400 uS |
| current_margin | at most 54 uA | 54 | 68.72 uA | ff_hot sample 24 | -14.7 | MISSED; the hand model needs 58 uA at ss_cold for the UGF target of 13.2 MHz at 4 pF (Gm 400 uS into 4.82 pF, a tail of 42.9 uA at the pair's gm/ID of 26.0), 1.51 times the 38.3 uA that it gives this trial there |
| cmfb_loop_gain | at least 40 dB | 40 | 68.24 dB | ss sample 20 | +28.2 | hit |
| cmfb_phase_margin_design | at least 55 deg | 55 | 84.12 deg | ff sample 11 | +29.1 | hit |
| cmfb_gain_margin | at least 6 dB | 7 | 16.02 dB | ff_hot sample 27 | +10 | hit |
| psrr_matched | at least 80 dB | 80 | 232.7 dB | ff_hot | +153 | hit |
| psrr_margin | at least 55 dB | 55 | 61.51 dB | ss sample 10 | +6.51 | hit |
| startup_settled | at least 1  | 1 | 0  | tt ramp=100n sample 5 | -1 | MISSED; no hand figure of this row |
| startup_time | at most 20 us | 20 | 25 us | tt ramp=100n sample 5 | -5 | MISSED; no hand figure of this row |
| cmrr_low_frequency | at least 60 dB | 60 | 68.18 dB | ss sample 2 | +8.18 | hit |
| cmrr_1mhz | at least 60 dB | 60 | 68.41 dB | ss sample 2 | +8.41 | hit |
| aggressor_disturbance | at most 0.002 mV | 0.002 | 4.825e-05 mV | ff sample 10 | +0.00195 | hit |
| offset_worst | at most 8 mV | 8 | 4.267 mV | ff_hot sample 6 | +3.73 | hit |
| swing_margin | at least 0.92 V | 0.92 | 1.045 V | ff_hot sample 5 | +0.125 | hit |
| swing_skew | at most 25 mV | 25 | 7.558 mV | ss sample 15 | +17.4 | hit |
| swing_low_supply | at least 0.55 V | 0.55 | 0.569 V | ss sample 21 | +0.019 | hit |

## UGF against current

The two ends of the trade at 4 pF per output: the greatest worst UGF of a trial whose worst current holds 60 uA, and the least worst current of a trial whose worst UGF holds 10 MHz, both nominal at the sizing corners whatever the other rows. The hand model gives the seed's figures at ss_cold, where the UGF is least, and the tail alone moves. Its supply is taken to the worst corner by the ratio of the seed's simulated worst current to its current at ss_cold.

| End | Trial | Worst UGF | Worst current | Hand model |
|---|---|---|---|---|
| best UGF at 60 uA | 137 | 6.73 MHz | 58.9 uA | 6.11 MHz at 60 uA |
| least current at 10 MHz | none simulated | | | 81.9 uA for 10 MHz |

## Result

No trial was on target at every sizing corner, so none was a candidate and this run wrote no sizes.toml.

