# keigm size report, gmc_cell

Command: `keigm size specs/gmc_cell.toml --topology folded-cascode --cmfb diff-pair --sampler tpe --trials 200 --seed 7 --workers 4 --out build/gmc_cell`

Started 2026-12-23 08:29 UTC, on vm, 8 cores (AMD EPYC), sources at commit a8317cb.

## Run

| Item | Value |
|---|---|
| specification | specs/gmc_cell.toml (limits from signoff/gmc_cell.limits.toml) |
| load | 1 pF per output |
| sizing corners | tt, ss, ss_cold, ff_hot |
| trials | 201 (the seed and 200 from the sampler) |
| rejected before simulation | 113 |
| rejected for cmfb gain margin | 21 |
| rejected for cmfb margin | 11 |
| rejected for cmfb unstable | 5 |
| rejected for current sigma | 21 |
| rejected for headroom | 43 |
| rejected for sizing | 12 |
| simulated | 88 |
| simulated although a stretch precheck missed (ranked behind) | 88 |
| on target at every sizing corner | 9 |
| ngspice bench runs | 1056 |
| search time | 697 s |
| mismatch time | 2047 s |
| total time | 2745 s |

## Every row on 30 samples, the seed beside the winner

Every row of the lock (signoff/gmc_cell.limits.toml) on the worst of 30 mismatch samples at each of its locked corners, on the schematic at 1 pF per output, for the seed and trial 197 (the candidate with the greatest least relative margin on mismatch, not adopted). A miss gives its reason from the trial's hand figures at ss_cold.

| Row | Limit | Target | Seed, trial 0 | Trial 197 | Hand reason of a miss |
|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 46.7 | 50.47 dB at ss sample 26, hit | not run | not run: the candidate had already missed psrr_margin |
| unity_gain_frequency | at least 10 MHz | 13.2 | 13.86 MHz at ss sample 27, hit | not run | not run: the candidate had already missed psrr_margin |
| phase_margin | at least 55 deg | 63.4 | 80.98 deg at ff_hot sample 7, hit | not run | not run: the candidate had already missed psrr_margin |
| cmfb_phase_margin | at least 45 deg | 82.1 | 82.18 deg at ff sample 10, hit | not run | not run: the candidate had already missed psrr_margin |
| psrr_vdd_diff | at least 40 dB | 40 | 63.64 dB at ss_cold sample 8, hit | 53.96 dB at ff sample 7, hit |  |
| psrr_methods_agree | at most 3 dB | 3 | 0.03696 dB at ss sample 20, hit | 1.897 dB at ff sample 7, hit |  |
| total_current | at most 60 uA | 52.5 | 52.7 uA at ff_hot sample 20, hit, off target | not run | not run: the candidate had already missed psrr_margin |
| input_noise | at most 30 nV/rtHz | 30 | 23.39 nV/rtHz at ss, hit (stretch) | not run | not run: the candidate had already missed psrr_margin |
| offset_sigma | at most 2 mV | 2 | 2.139 mV at ss, sigma of 30, MISSED (stretch) | not run | seed, hand offset sigma 1.95 mV at ss_cold; not run: the candidate had already missed psrr_margin |
| cm_error | at most 15 mV | 15 | 15.53 mV at ss_cold sample 26, MISSED (stretch) | not run | seed, hand common-mode sigma 6.93 mV at ss_cold, so three sigma is 20.8 mV; not run: the candidate had already missed psrr_margin |
| swing | at least 0.8 V | 0.8 | 0.6537 V at ss, MISSED (stretch) | not run | seed, no hand figure of this row; not run: the candidate had already missed psrr_margin |
| area | at most 15000 um2 | 15000 | 18663 um2 at the hand area estimate, MISSED (stretch) | 28161 um2 at the hand area estimate, MISSED (stretch) | seed, area estimate 18663 um2; trial 197, area estimate 28161 um2 |
| dc_gain_margin | at least 46 dB | 46 | 50.47 dB at ss sample 26, hit | not run | not run: the candidate had already missed psrr_margin |
| ugf_margin | at least 11 MHz | 11 | 13.86 MHz at ss sample 27, hit | not run | not run: the candidate had already missed psrr_margin |
| current_margin | at most 54 uA | 54 | 52.7 uA at ff_hot sample 20, hit | not run | not run: the candidate had already missed psrr_margin |
| cmfb_loop_gain | at least 40 dB | 40 | 74.88 dB at ss sample 1, hit | not run | not run: the candidate had already missed psrr_margin |
| cmfb_phase_margin_design | at least 55 deg | 55 | 82.18 deg at ff sample 10, hit | not run | not run: the candidate had already missed psrr_margin |
| cmfb_gain_margin | at least 6 dB | 7 | 9.305 dB at ff_hot sample 23, hit | not run | not run: the candidate had already missed psrr_margin |
| psrr_margin | at least 55 dB | 55 | 63.64 dB at ss_cold sample 8, hit | 53.96 dB at ff sample 7, MISSED | trial 197, the hand model has no PSRR figure |
| startup_settled | at least 1  | 1 | 0  at ss_cold ramp=100n sample 26, MISSED | not run | seed, no hand figure of this row; not run: the candidate had already missed psrr_margin |
| startup_time | at most 20 us | 20 | 25 us at ss_cold ramp=100n sample 26, MISSED | not run | seed, no hand figure of this row; not run: the candidate had already missed psrr_margin |
| cmrr_low_frequency | at least 60 dB | 60 | 69.04 dB at ss sample 29, hit | not run | not run: the candidate had already missed psrr_margin |
| cmrr_1mhz | at least 60 dB | 60 | 69.48 dB at ss sample 29, hit | not run | not run: the candidate had already missed psrr_margin |
| aggressor_disturbance | at most 0.002 mV | 0.002 | 0.0001167 mV at ff_hot sample 16, hit | not run | not run: the candidate had already missed psrr_margin |
| offset_worst | at most 8 mV | 8 | 5.696 mV at ff_hot sample 25, hit | not run | not run: the candidate had already missed psrr_margin |
| swing_margin | at least 0.92 V | 0.92 | 1.034 V at ff_hot sample 21, hit | not run | not run: the candidate had already missed psrr_margin |
| swing_low_supply | at least 0.55 V | 0.55 | 0.5511 V at ss sample 26, hit | not run | not run: the candidate had already missed psrr_margin |
| guaranteed FOM | | | 263 MHz pF/mA | not measured | worst-sample UGF times the load over the worst-sample current |

## Seed

The seed takes gm/ID and L per role from the topology's seed values and the tail current at which the hand model gives the UGF target at ss_cold with the allowance for extraction and mismatch.

| Row | Limit | Target | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 46.7 | 52.12 dB | ss | +12.1 | hit |
| unity_gain_frequency | at least 10 MHz | 13.2 | 14.5 MHz | ss | +4.5 | hit |
| phase_margin | at least 55 deg | 63.4 | 81.11 deg | ff_hot | +26.1 | hit |
| cmfb_phase_margin | at least 45 deg | 82.1 | 83.61 deg | ff_hot | +38.6 | hit |
| total_current | at most 60 uA | 52.5 | 51.27 uA | ff_hot | +8.73 | hit |
| cmfb_gain_margin | at least 6 dB | 7 | 9.682 dB | ff_hot | +3.68 | hit |

## Candidates on 30 mismatch samples at every locked corner

Design in place (design/gmc_cell/sizes.toml), least relative margin on the binding rows -0.817, guaranteed FOM 278 MHz pF/mA:

| Row | Limit | Target | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 46.7 | 55.7 dB | ss sample 2 | +15.7 | hit |
| unity_gain_frequency | at least 10 MHz | 13.2 | 14.32 MHz | ss sample 14 | +4.32 | hit |
| phase_margin | at least 55 deg | 63.4 | 75.6 deg | ff_hot sample 2 | +20.6 | hit |
| cmfb_phase_margin | at least 45 deg | 82.1 | 8.253 deg | sf sample 23 | -36.7 | MISSED; by hand 31.1 deg and 2.8 dB of CMFB margin at ff_hot |
| psrr_vdd_diff | at least 40 dB | 40 | 60.66 dB | ss_cold sample 8 | +20.7 | hit |
| psrr_methods_agree | at most 3 dB | 3 | 0.3253 dB | fs sample 20 | +2.67 | hit |
| total_current | at most 60 uA | 52.5 | 51.52 uA | ff_hot sample 2 | +8.48 | hit |
| input_noise | at most 30 nV/rtHz | 30 | 22.85 nV/rtHz | ss | +7.15 | hit (stretch) |
| offset_sigma | at most 2 mV | 2 | 2.144 mV | ss, sigma of 30 | -0.144 | MISSED (stretch); hand offset sigma 1.95 mV at ss_cold |
| cm_error | at most 15 mV | 15 | 8.532 mV | ss_cold sample 2 | +6.47 | hit (stretch) |
| swing | at least 0.8 V | 0.8 | 0.6915 V | ss | -0.109 | MISSED (stretch); no hand figure of this row |
| area | at most 15000 um2 | 15000 | 14747 um2 | the hand area estimate | +253 | hit (stretch) |
| dc_gain_margin | at least 46 dB | 46 | 55.7 dB | ss sample 2 | +9.7 | hit |
| ugf_margin | at least 11 MHz | 11 | 14.32 MHz | ss sample 14 | +3.32 | hit |
| current_margin | at most 54 uA | 54 | 51.52 uA | ff_hot sample 2 | +2.48 | hit |
| cmfb_loop_gain | at least 40 dB | 40 | 74.92 dB | ss sample 2 | +34.9 | hit |
| cmfb_phase_margin_design | at least 55 deg | 55 | 8.253 deg | sf sample 23 | -46.7 | MISSED; by hand 31.1 deg and 2.8 dB of CMFB margin at ff_hot |
| cmfb_gain_margin | at least 6 dB | 7 | 1.036 dB | sf sample 6 | -4.96 | MISSED; by hand 2.8 dB and 31.1 deg of CMFB margin at ff_hot; the hand loop reads the gain margin high at 1 pF |
| psrr_margin | at least 55 dB | 55 | 60.66 dB | ss_cold sample 8 | +5.66 | hit |
| startup_settled | at least 1  | 1 | 1  | tt ramp=100n sample 1 | +0 | hit |
| startup_time | at most 20 us | 20 | 3.644 us | fs ramp=100n sample 12 | +16.4 | hit |
| cmrr_low_frequency | at least 60 dB | 60 | 72.97 dB | ss sample 27 | +13 | hit |
| cmrr_1mhz | at least 60 dB | 60 | 73.73 dB | ss sample 27 | +13.7 | hit |
| aggressor_disturbance | at most 0.002 mV | 0.002 | 0.0001407 mV | ff sample 8 | +0.00186 | hit |
| offset_worst | at most 8 mV | 8 | 5.553 mV | ff_hot sample 25 | +2.45 | hit |
| swing_margin | at least 0.92 V | 0.92 | 0.9805 V | ff_hot sample 12 | +0.0605 | hit |
| swing_low_supply | at least 0.55 V | 0.55 | 0.6129 V | ss sample 2 | +0.0629 | hit |

The design in place fails the precheck (cmfb margin: 31.1 deg of CMFB phase margin by hand at ff_hot (least 78 deg)), so it sets no bar that a candidate must beat.

### Trial 25: not adopted, its worst sample misses startup_settled, startup_time

Nominal worst at the sizing corners: 39.19 uA, 14.79 MHz, 50.04 dB, least relative margin +0.251.
Hand estimates at ss_cold: offset sigma 1.87 mV, current sigma 2.11 %, common-mode sigma 8.28 mV, CMFB headroom 0.118 V, CMFB phase margin at ff_hot 86.4 deg, area estimate 30656 um2.
Stretch prechecks missed, so ranked behind the trials that hold them: area, 30656 um2 estimated (most 15000 um2); cm sigma, 8.28 mV by hand at ss_cold (most 4.5 mV).

Least relative margin on the binding rows +0.225, guaranteed FOM 358 MHz pF/mA.

| Row | Limit | Target | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 46.7 | 49 dB | ss sample 21 | +9 | hit |
| unity_gain_frequency | at least 10 MHz | 13.2 | 14.36 MHz | ss sample 7 | +4.36 | hit |
| phase_margin | at least 55 deg | 63.4 | 76.88 deg | ff_hot sample 29 | +21.9 | hit |
| cmfb_phase_margin | at least 45 deg | 82.1 | 79.67 deg | ff sample 1 | +34.7 | hit, off target |
| psrr_vdd_diff | at least 40 dB | 40 | 56.62 dB | ss_cold sample 29 | +16.6 | hit |
| psrr_methods_agree | at most 3 dB | 3 | 0.046 dB | ss_cold sample 20 | +2.95 | hit |
| total_current | at most 60 uA | 52.5 | 40.15 uA | ff_hot sample 11 | +19.8 | hit |
| offset_sigma | at most 2 mV | 2 | 1.976 mV | ff_hot, sigma of 30 | +0.0236 | hit (stretch) |
| cm_error | at most 15 mV | 15 | 16.97 mV | ss_cold sample 16 | -1.97 | MISSED (stretch); hand common-mode sigma 8.28 mV at ss_cold, so three sigma is 24.8 mV |
| area | at most 15000 um2 | 15000 | 30656 um2 | the hand area estimate | -15656 | MISSED (stretch); area estimate 30656 um2 |
| dc_gain_margin | at least 46 dB | 46 | 49 dB | ss sample 21 | +3 | hit |
| ugf_margin | at least 11 MHz | 11 | 14.36 MHz | ss sample 7 | +3.36 | hit |
| current_margin | at most 54 uA | 54 | 40.15 uA | ff_hot sample 11 | +13.8 | hit |
| cmfb_loop_gain | at least 40 dB | 40 | 76.94 dB | ss sample 29 | +36.9 | hit |
| cmfb_phase_margin_design | at least 55 deg | 55 | 79.67 deg | ff sample 1 | +24.7 | hit |
| cmfb_gain_margin | at least 6 dB | 7 | 7.049 dB | sf sample 19 | +1.05 | hit |
| psrr_margin | at least 55 dB | 55 | 56.62 dB | ss_cold sample 29 | +1.62 | hit |
| startup_settled | at least 1  | 1 | 0  | tt ramp=100n sample 16 | -1 | MISSED; no hand figure of this row |
| startup_time | at most 20 us | 20 | 25 us | tt ramp=100n sample 16 | -5 | MISSED; no hand figure of this row |
| offset_worst | at most 8 mV | 8 | 5.481 mV | sf sample 25 | +2.52 | hit |
| input_noise | at most 30 nV/rtHz | 30 | | | | not run: the candidate had already missed startup_settled, startup_time |
| swing | at least 0.8 V | 0.8 | | | | not run: the candidate had already missed startup_settled, startup_time |
| cmrr_low_frequency | at least 60 dB | 60 | | | | not run: the candidate had already missed startup_settled, startup_time |
| cmrr_1mhz | at least 60 dB | 60 | | | | not run: the candidate had already missed startup_settled, startup_time |
| aggressor_disturbance | at most 0.002 mV | 0.002 | | | | not run: the candidate had already missed startup_settled, startup_time |
| swing_margin | at least 0.92 V | 0.92 | | | | not run: the candidate had already missed startup_settled, startup_time |
| swing_low_supply | at least 0.55 V | 0.55 | | | | not run: the candidate had already missed startup_settled, startup_time |

### Trial 197: not adopted, its worst sample misses psrr_margin

Nominal worst at the sizing corners: 51.41 uA, 15.10 MHz, 49.27 dB, least relative margin +0.143.
Hand estimates at ss_cold: offset sigma 1.63 mV, current sigma 1.50 %, common-mode sigma 7.97 mV, CMFB headroom 0.121 V, CMFB phase margin at ff_hot 90.6 deg, area estimate 28161 um2.
Stretch prechecks missed, so ranked behind the trials that hold them: area, 28161 um2 estimated (most 15000 um2); cm sigma, 7.97 mV by hand at ss_cold (most 4.5 mV).

Least relative margin on the binding rows +0.349, guaranteed FOM not measured.

| Row | Limit | Target | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| psrr_vdd_diff | at least 40 dB | 40 | 53.96 dB | ff sample 7 | +14 | hit |
| psrr_methods_agree | at most 3 dB | 3 | 1.897 dB | ff sample 7 | +1.1 | hit |
| area | at most 15000 um2 | 15000 | 28161 um2 | the hand area estimate | -13161 | MISSED (stretch); area estimate 28161 um2 |
| psrr_margin | at least 55 dB | 55 | 53.96 dB | ff sample 7 | -1.04 | MISSED; the hand model has no PSRR figure |
| dc_gain | at least 40 dB | 46.7 | | | | not run: the candidate had already missed psrr_margin |
| unity_gain_frequency | at least 10 MHz | 13.2 | | | | not run: the candidate had already missed psrr_margin |
| phase_margin | at least 55 deg | 63.4 | | | | not run: the candidate had already missed psrr_margin |
| cmfb_phase_margin | at least 45 deg | 82.1 | | | | not run: the candidate had already missed psrr_margin |
| total_current | at most 60 uA | 52.5 | | | | not run: the candidate had already missed psrr_margin |
| input_noise | at most 30 nV/rtHz | 30 | | | | not run: the candidate had already missed psrr_margin |
| offset_sigma | at most 2 mV | 2 | | | | not run: the candidate had already missed psrr_margin |
| cm_error | at most 15 mV | 15 | | | | not run: the candidate had already missed psrr_margin |
| swing | at least 0.8 V | 0.8 | | | | not run: the candidate had already missed psrr_margin |
| dc_gain_margin | at least 46 dB | 46 | | | | not run: the candidate had already missed psrr_margin |
| ugf_margin | at least 11 MHz | 11 | | | | not run: the candidate had already missed psrr_margin |
| current_margin | at most 54 uA | 54 | | | | not run: the candidate had already missed psrr_margin |
| cmfb_loop_gain | at least 40 dB | 40 | | | | not run: the candidate had already missed psrr_margin |
| cmfb_phase_margin_design | at least 55 deg | 55 | | | | not run: the candidate had already missed psrr_margin |
| cmfb_gain_margin | at least 6 dB | 7 | | | | not run: the candidate had already missed psrr_margin |
| startup_settled | at least 1  | 1 | | | | not run: the candidate had already missed psrr_margin |
| startup_time | at most 20 us | 20 | | | | not run: the candidate had already missed psrr_margin |
| cmrr_low_frequency | at least 60 dB | 60 | | | | not run: the candidate had already missed psrr_margin |
| cmrr_1mhz | at least 60 dB | 60 | | | | not run: the candidate had already missed psrr_margin |
| aggressor_disturbance | at most 0.002 mV | 0.002 | | | | not run: the candidate had already missed psrr_margin |
| offset_worst | at most 8 mV | 8 | | | | not run: the candidate had already missed psrr_margin |
| swing_margin | at least 0.92 V | 0.92 | | | | not run: the candidate had already missed psrr_margin |
| swing_low_supply | at least 0.55 V | 0.55 | | | | not run: the candidate had already missed psrr_margin |

### Trial 0: the seed, run on mismatch beside the winner

Nominal worst at the sizing corners: 51.27 uA, 14.50 MHz, 52.12 dB, least relative margin +0.145.
Hand estimates at ss_cold: offset sigma 1.95 mV, current sigma 2.15 %, common-mode sigma 6.93 mV, CMFB headroom 0.111 V, CMFB phase margin at ff_hot 84.3 deg, area estimate 18663 um2.
Stretch prechecks missed, so ranked behind the trials that hold them: area, 18663 um2 estimated (most 15000 um2); cm sigma, 6.93 mV by hand at ss_cold (most 4.5 mV).

Least relative margin on the binding rows +0.122, guaranteed FOM 263 MHz pF/mA.

| Row | Limit | Target | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 46.7 | 50.47 dB | ss sample 26 | +10.5 | hit |
| unity_gain_frequency | at least 10 MHz | 13.2 | 13.86 MHz | ss sample 27 | +3.86 | hit |
| phase_margin | at least 55 deg | 63.4 | 80.98 deg | ff_hot sample 7 | +26 | hit |
| cmfb_phase_margin | at least 45 deg | 82.1 | 82.18 deg | ff sample 10 | +37.2 | hit |
| psrr_vdd_diff | at least 40 dB | 40 | 63.64 dB | ss_cold sample 8 | +23.6 | hit |
| psrr_methods_agree | at most 3 dB | 3 | 0.03696 dB | ss sample 20 | +2.96 | hit |
| total_current | at most 60 uA | 52.5 | 52.7 uA | ff_hot sample 20 | +7.3 | hit, off target |
| input_noise | at most 30 nV/rtHz | 30 | 23.39 nV/rtHz | ss | +6.61 | hit (stretch) |
| offset_sigma | at most 2 mV | 2 | 2.139 mV | ss, sigma of 30 | -0.139 | MISSED (stretch); hand offset sigma 1.95 mV at ss_cold |
| cm_error | at most 15 mV | 15 | 15.53 mV | ss_cold sample 26 | -0.533 | MISSED (stretch); hand common-mode sigma 6.93 mV at ss_cold, so three sigma is 20.8 mV |
| swing | at least 0.8 V | 0.8 | 0.6537 V | ss | -0.146 | MISSED (stretch); no hand figure of this row |
| area | at most 15000 um2 | 15000 | 18663 um2 | the hand area estimate | -3.66e+03 | MISSED (stretch); area estimate 18663 um2 |
| dc_gain_margin | at least 46 dB | 46 | 50.47 dB | ss sample 26 | +4.47 | hit |
| ugf_margin | at least 11 MHz | 11 | 13.86 MHz | ss sample 27 | +2.86 | hit |
| current_margin | at most 54 uA | 54 | 52.7 uA | ff_hot sample 20 | +1.3 | hit |
| cmfb_loop_gain | at least 40 dB | 40 | 74.88 dB | ss sample 1 | +34.9 | hit |
| cmfb_phase_margin_design | at least 55 deg | 55 | 82.18 deg | ff sample 10 | +27.2 | hit |
| cmfb_gain_margin | at least 6 dB | 7 | 9.305 dB | ff_hot sample 23 | +3.31 | hit |
| psrr_margin | at least 55 dB | 55 | 63.64 dB | ss_cold sample 8 | +8.64 | hit |
| startup_settled | at least 1  | 1 | 0  | ss_cold ramp=100n sample 26 | -1 | MISSED; no hand figure of this row |
| startup_time | at most 20 us | 20 | 25 us | ss_cold ramp=100n sample 26 | -5 | MISSED; no hand figure of this row |
| cmrr_low_frequency | at least 60 dB | 60 | 69.04 dB | ss sample 29 | +9.04 | hit |
| cmrr_1mhz | at least 60 dB | 60 | 69.48 dB | ss sample 29 | +9.48 | hit |
| aggressor_disturbance | at most 0.002 mV | 0.002 | 0.0001167 mV | ff_hot sample 16 | +0.00188 | hit |
| offset_worst | at most 8 mV | 8 | 5.696 mV | ff_hot sample 25 | +2.3 | hit |
| swing_margin | at least 0.92 V | 0.92 | 1.034 V | ff_hot sample 21 | +0.114 | hit |
| swing_low_supply | at least 0.55 V | 0.55 | 0.5511 V | ss sample 26 | +0.00113 | hit |

## UGF against current

The two ends of the trade at 1 pF per output: the greatest worst UGF of a trial whose worst current holds 60 uA, and the least worst current of a trial whose worst UGF holds 10 MHz, both nominal at the sizing corners whatever the other rows. The hand model gives the seed's figures at ss_cold, where the UGF is least, and the tail alone moves.

| End | Trial | Worst UGF | Worst current | Hand model |
|---|---|---|---|---|
| best UGF at 60 uA | 118 | 16.20 MHz | 54.5 uA | 48.53 MHz at 60 uA |
| least current at 10 MHz | 5 | 14.19 MHz | 38.4 uA | 24.3 uA for 10 MHz |

## Result

No candidate met every binding row on its worst sample and beat the design in place, so this run wrote no sizes.toml.

