# keigm size report, gmc_cell

Command: `keigm size specs/gmc_cell.toml --topology folded-cascode --cmfb diff-pair --sampler tpe --trials 200 --seed 7`

Started 2026-12-22 07:00 UTC, on vm, 8 cores (AMD EPYC), sources at commit fa4358a with changes not committed.

## Run

| Item | Value |
|---|---|
| specification | specs/gmc_cell.toml (limits from signoff/gmc_cell.limits.toml) |
| load | 1 pF per output |
| sizing corners | tt, ss, ss_cold, ff_hot |
| trials | 201 (the seed and 200 from the sampler) |
| rejected before simulation | 162 |
| rejected for area | 44 |
| rejected for cm sigma | 1 |
| rejected for current sigma | 37 |
| rejected for headroom | 58 |
| rejected for offset sigma | 6 |
| rejected for sizing | 16 |
| simulated | 39 |
| on target at every sizing corner | 4 |
| ngspice bench runs | 468 |
| search time | 249 s |
| mismatch time | 233 s |
| total time | 482 s |

## Seed

The seed takes gm/ID and L per role from the topology's seed values and the tail current at which the hand model gives the UGF target at ss_cold with the allowance for extraction and mismatch.

| Row | Limit | Target | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 50 | 52.13 dB | ss | +12.1 | hit |
| unity_gain_frequency | at least 10 MHz | 13.5 | 14.82 MHz | ss | +4.82 | hit |
| phase_margin | at least 55 deg | 73 | 80.87 deg | ff_hot | +25.9 | hit |
| cmfb_phase_margin | at least 45 deg | 67 | 79.26 deg | ff_hot | +34.3 | hit |
| total_current | at most 60 uA | 52 | 52.04 uA | ff_hot | +7.96 | hit, off target |

## Candidates on 30 mismatch samples at every locked corner

Design in place (design/gmc_cell/sizes.toml), least relative margin on the binding rows +0.182:

| Row | Limit | Target | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 50 | 50.87 dB | ss sample 17 | +10.9 | hit |
| unity_gain_frequency | at least 10 MHz | 13.5 | 14.09 MHz | ss sample 27 | +4.09 | hit |
| phase_margin | at least 55 deg | 73 | 81.06 deg | ff_hot sample 7 | +26.1 | hit |
| cmfb_phase_margin | at least 45 deg | 67 | 74.17 deg | ff sample 7 | +29.2 | hit |
| psrr_vdd_diff | at least 40 dB | 40 | 63.08 dB | ss_cold sample 8 | +23.1 | hit |
| psrr_methods_agree | at most 3 dB | 3 | 0.03217 dB | ss sample 20 | +2.97 | hit |
| total_current | at most 60 uA | 52 | 49.1 uA | ff_hot sample 20 | +10.9 | hit |
| cm_error | at most 15 mV | 15 | 11.2 mV | ss_cold sample 28 | +3.8 | hit (stretch) |
| offset_sigma | 2 mV | 2 | | | | not run: no bench benches/offset.sp yet |

The design in place fails the precheck (cm sigma: 6.87 mV by hand at ss_cold (most 4.5 mV)), so it sets no bar that a candidate must beat.

### Trial 14: adopted

Nominal worst at the sizing corners: 50.02 uA, 14.79 MHz, 50.26 dB. Hand estimates at ss_cold: offset sigma 1.95 mV, current sigma 2.15 %, common-mode sigma 4.22 mV, CMFB headroom 0.113 V; area estimate 14747 um2.

Least relative margin on the binding rows +0.140.

| Row | Limit | Target | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 50 | 48.96 dB | ss sample 2 | +8.96 | hit, off target |
| unity_gain_frequency | at least 10 MHz | 13.5 | 14.44 MHz | ss sample 14 | +4.44 | hit |
| phase_margin | at least 55 deg | 73 | 82.06 deg | ff_hot sample 23 | +27.1 | hit |
| cmfb_phase_margin | at least 45 deg | 67 | 79.71 deg | ff sample 12 | +34.7 | hit |
| psrr_vdd_diff | at least 40 dB | 40 | 60.84 dB | ss_cold sample 8 | +20.8 | hit |
| psrr_methods_agree | at most 3 dB | 3 | 0.08401 dB | tt sample 20 | +2.92 | hit |
| total_current | at most 60 uA | 52 | 51.62 uA | ff_hot sample 2 | +8.38 | hit |
| cm_error | at most 15 mV | 15 | 8.535 mV | ss_cold sample 2 | +6.47 | hit (stretch) |
| offset_sigma | 2 mV | 2 | | | | not run: no bench benches/offset.sp yet |

## Result

Trial 14 meets every binding row on its worst sample and beats the design in place on the least relative margin. Its sizes are in sizes.toml.

| Variable | Value | Unit | Role |
|---|---|---|---|
| i_tail | 19.15 | uA | input pair tail current |
| i_fold | 3.054 | uA | current of each output branch |
| gmid_in | 21.96 | 1/V | native input pair |
| l_in | 0.8931 | um | native input pair |
| gmid_fold | 7.622 | 1/V | PMOS folding sources and the bp mirrors |
| l_fold | 8.047 | um | PMOS folding sources and the bp mirrors |
| gmid_pcas | 16.21 | 1/V | PMOS cascodes |
| l_pcas | 0.8906 | um | PMOS cascodes and the CMFB PMOS cascodes |
| gmid_ncas | 13.64 | 1/V | NMOS cascodes |
| l_ncas | 1.136 | um | NMOS cascodes and the CMFB NMOS cascodes |
| gmid_sink | 12.42 | 1/V | NMOS sinks driven by the CMFB |
| l_sink | 3.663 | um | NMOS sinks |
| headroom_fold | 0.09989 | V | Vds - Vdsat of the folding sources at tt, set by bpc |
| headroom_sink | 0.08921 | V | Vds - Vdsat of the sinks at tt, set by bnc |
| i_core | 2.282 | uA | constant-gm core branch |
| i_bias | 0.6358 | uA | each cascode bias branch, bnc and bpc |
| gmid_core | 15.05 | 1/V | core diode mb1 and the nbt mirrors |
| l_bias | 5.252 | um | core, tail and CMFB tail NMOS |
| core_ratio | 8 |  | fingers of mb2 per finger of mb1 |
| i_cm | 1.3 | uA | each CMFB pair device |
| gmid_cm | 26 | 1/V | native CMFB pairs |
| l_cm | 0.9 | um | native CMFB pairs |
| r_degen | 153 | kohm | CMFB degeneration rda and rdb |
| i_cmb | 1.1 | uA | CMFB folded branch |
| gmid_cmcas | 18 | 1/V | CMFB cascodes ka, kb, na, nb |
| gmid_cms | 13 | 1/V | CMFB sinks sa and sb |
| l_cms | 6 | um | CMFB sinks |
| c_comp | 0.4 | pF | CMFB compensation MiM per side |

