# keigm size report, gmc_cell

Command: `keigm size specs/gmc_cell_4pf.toml --trials 2`

Started 2026-12-23 03:00 UTC, on a test machine, 8 cores, sources at commit 0000000.

## Run

| Item | Value |
|---|---|
| specification | specs/gmc_cell_4pf.toml (limits from signoff/gmc_cell.limits.toml) |
| load | 4 pF per output |
| sizing corners | tt, ss, ss_cold, ff_hot |
| trials | 3 (the seed and 2 from the sampler) |
| rejected before simulation | 1 |
| rejected for current sigma | 1 |
| simulated | 2 |
| simulated although a stretch precheck missed (ranked behind) | 0 |
| on target at every sizing corner | 1 |
| ngspice bench runs | 12 |
| search time | 10 s |
| mismatch time | 20 s |
| total time | 30 s |

## Every row on 30 samples, the seed beside the winner

Every row of the lock (signoff/gmc_cell.limits.toml) on the worst of 30 mismatch samples at each of its locked corners, on the schematic at 4 pF per output, for the seed and trial 1 (the candidate with the greatest least relative margin on mismatch, not adopted). A miss gives its reason from the trial's hand figures at ss_cold.

| Row | Limit | Target | Seed, trial 0 | Trial 1 | Hand reason of a miss |
|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 50 | 54.7 dB at tt sample 30, hit | 54.7 dB at tt sample 30, hit |  |
| unity_gain_frequency | at least 10 MHz | 13.5 | 13.7 MHz at tt sample 30, hit | 13.7 MHz at tt sample 30, hit |  |
| phase_margin | at least 55 deg | 73 | 74.7 deg at tt sample 30, hit | 74.7 deg at tt sample 30, hit |  |
| cmfb_phase_margin | at least 45 deg | 67 | 69.7 deg at tt sample 30, hit | 69.7 deg at tt sample 30, hit |  |
| psrr_vdd_diff | at least 40 dB | 40 | 64.7 dB at tt sample 30, hit | 64.7 dB at tt sample 30, hit |  |
| psrr_methods_agree | at most 3 dB | 3 | 0.49 dB at tt sample 1, hit | 0.49 dB at tt sample 1, hit |  |
| total_current | at most 60 uA | 52 | 69.99 uA at tt sample 1, MISSED | 69.99 uA at tt sample 1, MISSED | seed, the hand model needs 72 uA at ss_cold for the UGF target of 13.5 MHz at 4 pF (Gm 382 uS into 4.50 pF, a tail of 42.4 uA at the pair's gm/ID of 20.0), 1.45 times the 50.0 uA that it gives this trial there; trial 1, the hand model needs 72 uA at ss_cold for the UGF target of 13.5 MHz at 4 pF (Gm 382 uS into 4.50 pF, a tail of 42.4 uA at the pair's gm/ID of 20.0), 1.45 times the 50.0 uA that it gives this trial there |
| input_noise | at most 30 nV/rtHz | 30 | 20 nV/rtHz at tt, hit (stretch) | not run | not run: the candidate had already missed total_current, current_margin |
| offset_sigma | at most 2 mV | 2 | 1.56 mV at fs, sigma of 30, hit (stretch) | not run | not run: the candidate had already missed total_current, current_margin |
| cm_error | at most 15 mV | 15 | 2.99 mV at tt sample 1, hit (stretch) | 2.99 mV at tt sample 1, hit (stretch) |  |
| swing | at least 0.8 V | 0.8 | 1.3 V at tt, hit (stretch) | not run | not run: the candidate had already missed total_current, current_margin |
| area | at most 15000 um2 | 15000 | 14000 um2 at the hand area estimate, hit (stretch) | 14000 um2 at the hand area estimate, hit (stretch) |  |
| dc_gain_margin | at least 46 dB | 46 | 54.7 dB at tt sample 30, hit | 54.7 dB at tt sample 30, hit |  |
| ugf_margin | at least 11 MHz | 11 | 13.7 MHz at tt sample 30, hit | 13.7 MHz at tt sample 30, hit |  |
| current_margin | at most 54 uA | 54 | 69.99 uA at tt sample 1, MISSED | 69.99 uA at tt sample 1, MISSED | seed, the hand model needs 72 uA at ss_cold for the UGF target of 13.5 MHz at 4 pF (Gm 382 uS into 4.50 pF, a tail of 42.4 uA at the pair's gm/ID of 20.0), 1.45 times the 50.0 uA that it gives this trial there; trial 1, the hand model needs 72 uA at ss_cold for the UGF target of 13.5 MHz at 4 pF (Gm 382 uS into 4.50 pF, a tail of 42.4 uA at the pair's gm/ID of 20.0), 1.45 times the 50.0 uA that it gives this trial there |
| cmfb_loop_gain | at least 40 dB | 40 | 46.85 dB at tt sample 30, hit | 46.85 dB at tt sample 30, hit |  |
| cmfb_phase_margin_design | at least 55 deg | 55 | 69.7 deg at tt sample 30, hit | 69.7 deg at tt sample 30, hit |  |
| cmfb_gain_margin | at least 6 dB | 6 | 7.275 dB at tt sample 30, hit | 7.275 dB at tt sample 30, hit |  |
| psrr_matched | at least 80 dB | 80 | 98 dB at tt, hit | 98 dB at tt, hit |  |
| psrr_margin | at least 55 dB | 55 | 64.7 dB at tt sample 30, hit | 64.7 dB at tt sample 30, hit |  |
| startup_settled | at least 1  | 1 | 1  at tt ramp=100n sample 30, hit | not run | not run: the candidate had already missed total_current, current_margin |
| startup_time | at most 20 us | 20 | 15.98 us at tt ramp=100n sample 1, hit | not run | not run: the candidate had already missed total_current, current_margin |
| cmrr_low_frequency | at least 60 dB | 60 | 70.13 dB at tt sample 30, hit | not run | not run: the candidate had already missed total_current, current_margin |
| cmrr_1mhz | at least 60 dB | 60 | 70.13 dB at tt sample 30, hit | not run | not run: the candidate had already missed total_current, current_margin |
| aggressor_disturbance | at most 0.002 mV | 0.002 | 0.001598 mV at tt sample 1, hit | not run | not run: the candidate had already missed total_current, current_margin |
| offset_worst | at most 8 mV | 8 | 6.394 mV at tt sample 1, hit | not run | not run: the candidate had already missed total_current, current_margin |
| swing_margin | at least 0.92 V | 0.92 | 1 V at tt sample 30, hit | not run | not run: the candidate had already missed total_current, current_margin |
| swing_skew | at most 25 mV | 25 | 19.98 mV at tt sample 1, hit | not run | not run: the candidate had already missed total_current, current_margin |
| swing_low_supply | at least 0.55 V | 0.55 | 1 V at ss sample 30, hit | not run | not run: the candidate had already missed total_current, current_margin |
| guaranteed FOM | | | 783 MHz pF/mA | 783 MHz pF/mA | worst-sample UGF times the load over the worst-sample current |

## Seed

The seed takes gm/ID and L per role from the topology's seed values and the tail current at which the hand model gives the UGF target at ss_cold with the allowance for extraction and mismatch.

| Row | Limit | Target | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 50 | 55 dB | tt | +15 | hit |
| unity_gain_frequency | at least 10 MHz | 13.5 | 14 MHz | tt | +4 | hit |
| phase_margin | at least 55 deg | 73 | 80 deg | tt | +25 | hit |
| cmfb_phase_margin | at least 45 deg | 67 | 70 deg | tt | +25 | hit |
| total_current | at most 60 uA | 52 | 56 uA | tt | +4 | hit, off target |

## Candidates on 30 mismatch samples at every locked corner

### Trial 1: not adopted, its worst sample misses total_current, current_margin

Nominal worst at the sizing corners: 50.00 uA, 14.00 MHz, 55.00 dB, least relative margin +0.167.
Hand estimates at ss_cold: offset sigma 1.90 mV, current sigma 2.00 %, common-mode sigma 4.00 mV, CMFB headroom 0.110 V, area estimate 14000 um2.

Least relative margin on the binding rows -0.166, guaranteed FOM 783 MHz pF/mA.

| Row | Limit | Target | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 50 | 54.7 dB | tt sample 30 | +14.7 | hit |
| unity_gain_frequency | at least 10 MHz | 13.5 | 13.7 MHz | tt sample 30 | +3.7 | hit |
| phase_margin | at least 55 deg | 73 | 74.7 deg | tt sample 30 | +19.7 | hit |
| cmfb_phase_margin | at least 45 deg | 67 | 69.7 deg | tt sample 30 | +24.7 | hit |
| psrr_vdd_diff | at least 40 dB | 40 | 64.7 dB | tt sample 30 | +24.7 | hit |
| psrr_methods_agree | at most 3 dB | 3 | 0.49 dB | tt sample 1 | +2.51 | hit |
| total_current | at most 60 uA | 52 | 69.99 uA | tt sample 1 | -9.99 | MISSED; the hand model needs 72 uA at ss_cold for the UGF target of 13.5 MHz at 4 pF (Gm 382 uS into 4.50 pF, a tail of 42.4 uA at the pair's gm/ID of 20.0), 1.45 times the 50.0 uA that it gives this trial there |
| cm_error | at most 15 mV | 15 | 2.99 mV | tt sample 1 | +12 | hit (stretch) |
| area | at most 15000 um2 | 15000 | 14000 um2 | the hand area estimate | +1e+03 | hit (stretch) |
| dc_gain_margin | at least 46 dB | 46 | 54.7 dB | tt sample 30 | +8.7 | hit |
| ugf_margin | at least 11 MHz | 11 | 13.7 MHz | tt sample 30 | +2.7 | hit |
| current_margin | at most 54 uA | 54 | 69.99 uA | tt sample 1 | -16 | MISSED; the hand model needs 72 uA at ss_cold for the UGF target of 13.5 MHz at 4 pF (Gm 382 uS into 4.50 pF, a tail of 42.4 uA at the pair's gm/ID of 20.0), 1.45 times the 50.0 uA that it gives this trial there |
| cmfb_loop_gain | at least 40 dB | 40 | 46.85 dB | tt sample 30 | +6.85 | hit |
| cmfb_phase_margin_design | at least 55 deg | 55 | 69.7 deg | tt sample 30 | +14.7 | hit |
| cmfb_gain_margin | at least 6 dB | 6 | 7.275 dB | tt sample 30 | +1.27 | hit |
| psrr_matched | at least 80 dB | 80 | 98 dB | tt | +18 | hit |
| psrr_margin | at least 55 dB | 55 | 64.7 dB | tt sample 30 | +9.7 | hit |
| input_noise | at most 30 nV/rtHz | 30 | | | | not run: the candidate had already missed total_current, current_margin |
| offset_sigma | at most 2 mV | 2 | | | | not run: the candidate had already missed total_current, current_margin |
| swing | at least 0.8 V | 0.8 | | | | not run: the candidate had already missed total_current, current_margin |
| startup_settled | at least 1  | 1 | | | | not run: the candidate had already missed total_current, current_margin |
| startup_time | at most 20 us | 20 | | | | not run: the candidate had already missed total_current, current_margin |
| cmrr_low_frequency | at least 60 dB | 60 | | | | not run: the candidate had already missed total_current, current_margin |
| cmrr_1mhz | at least 60 dB | 60 | | | | not run: the candidate had already missed total_current, current_margin |
| aggressor_disturbance | at most 0.002 mV | 0.002 | | | | not run: the candidate had already missed total_current, current_margin |
| offset_worst | at most 8 mV | 8 | | | | not run: the candidate had already missed total_current, current_margin |
| swing_margin | at least 0.92 V | 0.92 | | | | not run: the candidate had already missed total_current, current_margin |
| swing_skew | at most 25 mV | 25 | | | | not run: the candidate had already missed total_current, current_margin |
| swing_low_supply | at least 0.55 V | 0.55 | | | | not run: the candidate had already missed total_current, current_margin |

### Trial 0: the seed, run on mismatch beside the winner, not on target at the sizing corners

Nominal worst at the sizing corners: 56.00 uA, 14.00 MHz, 55.00 dB, least relative margin +0.067.
Hand estimates at ss_cold: offset sigma 1.90 mV, current sigma 2.00 %, common-mode sigma 4.00 mV, CMFB headroom 0.110 V, area estimate 14000 um2.

Least relative margin on the binding rows -0.166, guaranteed FOM 783 MHz pF/mA.

| Row | Limit | Target | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 50 | 54.7 dB | tt sample 30 | +14.7 | hit |
| unity_gain_frequency | at least 10 MHz | 13.5 | 13.7 MHz | tt sample 30 | +3.7 | hit |
| phase_margin | at least 55 deg | 73 | 74.7 deg | tt sample 30 | +19.7 | hit |
| cmfb_phase_margin | at least 45 deg | 67 | 69.7 deg | tt sample 30 | +24.7 | hit |
| psrr_vdd_diff | at least 40 dB | 40 | 64.7 dB | tt sample 30 | +24.7 | hit |
| psrr_methods_agree | at most 3 dB | 3 | 0.49 dB | tt sample 1 | +2.51 | hit |
| total_current | at most 60 uA | 52 | 69.99 uA | tt sample 1 | -9.99 | MISSED; the hand model needs 72 uA at ss_cold for the UGF target of 13.5 MHz at 4 pF (Gm 382 uS into 4.50 pF, a tail of 42.4 uA at the pair's gm/ID of 20.0), 1.45 times the 50.0 uA that it gives this trial there |
| input_noise | at most 30 nV/rtHz | 30 | 20 nV/rtHz | tt | +10 | hit (stretch) |
| offset_sigma | at most 2 mV | 2 | 1.56 mV | fs, sigma of 30 | +0.44 | hit (stretch) |
| cm_error | at most 15 mV | 15 | 2.99 mV | tt sample 1 | +12 | hit (stretch) |
| swing | at least 0.8 V | 0.8 | 1.3 V | tt | +0.5 | hit (stretch) |
| area | at most 15000 um2 | 15000 | 14000 um2 | the hand area estimate | +1e+03 | hit (stretch) |
| dc_gain_margin | at least 46 dB | 46 | 54.7 dB | tt sample 30 | +8.7 | hit |
| ugf_margin | at least 11 MHz | 11 | 13.7 MHz | tt sample 30 | +2.7 | hit |
| current_margin | at most 54 uA | 54 | 69.99 uA | tt sample 1 | -16 | MISSED; the hand model needs 72 uA at ss_cold for the UGF target of 13.5 MHz at 4 pF (Gm 382 uS into 4.50 pF, a tail of 42.4 uA at the pair's gm/ID of 20.0), 1.45 times the 50.0 uA that it gives this trial there |
| cmfb_loop_gain | at least 40 dB | 40 | 46.85 dB | tt sample 30 | +6.85 | hit |
| cmfb_phase_margin_design | at least 55 deg | 55 | 69.7 deg | tt sample 30 | +14.7 | hit |
| cmfb_gain_margin | at least 6 dB | 6 | 7.275 dB | tt sample 30 | +1.27 | hit |
| psrr_matched | at least 80 dB | 80 | 98 dB | tt | +18 | hit |
| psrr_margin | at least 55 dB | 55 | 64.7 dB | tt sample 30 | +9.7 | hit |
| startup_settled | at least 1  | 1 | 1  | tt ramp=100n sample 30 | +0 | hit |
| startup_time | at most 20 us | 20 | 15.98 us | tt ramp=100n sample 1 | +4.02 | hit |
| cmrr_low_frequency | at least 60 dB | 60 | 70.13 dB | tt sample 30 | +10.1 | hit |
| cmrr_1mhz | at least 60 dB | 60 | 70.13 dB | tt sample 30 | +10.1 | hit |
| aggressor_disturbance | at most 0.002 mV | 0.002 | 0.001598 mV | tt sample 1 | +0.000402 | hit |
| offset_worst | at most 8 mV | 8 | 6.394 mV | tt sample 1 | +1.61 | hit |
| swing_margin | at least 0.92 V | 0.92 | 1 V | tt sample 30 | +0.08 | hit |
| swing_skew | at most 25 mV | 25 | 19.98 mV | tt sample 1 | +5.02 | hit |
| swing_low_supply | at least 0.55 V | 0.55 | 1 V | ss sample 30 | +0.45 | hit |

## UGF against current

The two ends of the trade at 4 pF per output: the greatest worst UGF of a trial whose worst current holds 60 uA, and the least worst current of a trial whose worst UGF holds 10 MHz, both nominal at the sizing corners whatever the other rows. The hand model gives the seed's figures at ss_cold, where the UGF is least, and the tail alone moves. Its supply is taken to the worst corner by the ratio of the seed's simulated worst current to its current at ss_cold.

| End | Trial | Worst UGF | Worst current | Hand model |
|---|---|---|---|---|
| best UGF at 60 uA | 0 | 14.00 MHz | 56.0 uA | 9.55 MHz at 60 uA |
| least current at 10 MHz | 1 | 14.00 MHz | 50.0 uA | 61.4 uA for 10 MHz |

## Result

No candidate met every binding row on its worst sample, so this run wrote no sizes.toml.

== trials.csv
trial,origin,status,pareto,stretch_prechecks_missed,worst_current_ua,worst_ugf_mhz,worst_gain_db,worst_pm_deg,worst_cmfb_pm_deg,least_margin,hand_offset_mv,hand_current_sigma_pct,area_estimate_um2,hand_cm_sigma_mv,hand_cmfb_pm_deg,i_tail,i_fold,gmid_in,l_in,gmid_fold,l_fold,gmid_pcas,l_pcas,gmid_ncas,l_ncas,gmid_sink,l_sink,headroom_fold,headroom_sink,i_core,i_bias,gmid_core,l_bias,core_ratio,i_cm,gmid_cm,l_cm,r_degen,i_cmb,gmid_cmcas,gmid_cms,l_cms,c_comp
0,seed,off target,,,56,14,55,80,70,0.0666667,1.9,2,14000,4,,20,3,22,0.9,9,7,16,1,16,1,12,4,0.12,0.12,2.5,1,14,6,8,1.3,26,0.9,153,1.1,18,13,6,0.4
1,sampler,on target,yes,,50,14,55,80,70,0.166667,1.9,2,14000,4,,20,3,22,0.9,9,7,16,1,16,1,12,4,0.12,0.12,2.5,1,14,6,8,1.3,26,0.9,153,1.1,18,13,6,0.4
2,sampler,rejected: current sigma: 2.60 % by hand (most 2.5 %),,,,,,,,,,,,,,22,3,22,0.9,9,7,16,1,16,1,12,4,0.12,0.12,2.5,1,14,6,8,1.3,26,0.9,153,1.1,18,13,6,0.4

== pareto.csv
trial,origin,status,pareto,stretch_prechecks_missed,worst_current_ua,worst_ugf_mhz,worst_gain_db,worst_pm_deg,worst_cmfb_pm_deg,least_margin,hand_offset_mv,hand_current_sigma_pct,area_estimate_um2,hand_cm_sigma_mv,hand_cmfb_pm_deg,i_tail,i_fold,gmid_in,l_in,gmid_fold,l_fold,gmid_pcas,l_pcas,gmid_ncas,l_ncas,gmid_sink,l_sink,headroom_fold,headroom_sink,i_core,i_bias,gmid_core,l_bias,core_ratio,i_cm,gmid_cm,l_cm,r_degen,i_cmb,gmid_cmcas,gmid_cms,l_cms,c_comp
1,sampler,on target,yes,,50,14,55,80,70,0.166667,1.9,2,14000,4,,20,3,22,0.9,9,7,16,1,16,1,12,4,0.12,0.12,2.5,1,14,6,8,1.3,26,0.9,153,1.1,18,13,6,0.4
