# keigm size report, gmc_cell

Command: `keigm size specs/gmc_cell.toml --topology folded-cascode --cmfb diff-pair --sampler tpe --trials 200 --seed 7 --workers 8`

Started 2026-12-22 02:54 UTC, on vm, 8 cores (AMD EPYC).

## Run

| Item | Value |
|---|---|
| specification | specs/gmc_cell.toml (limits from signoff/gmc_cell.limits.toml) |
| load | 1 pF per output |
| sizing corners | tt, ss, ss_cold, ff_hot |
| trials | 201 (the seed and 200 from the sampler) |
| rejected before simulation | 140 |
| rejected for area | 47 |
| rejected for current sigma | 13 |
| rejected for headroom | 65 |
| rejected for offset sigma | 9 |
| rejected for sizing | 6 |
| simulated | 61 |
| on target at every sizing corner | 1 |
| ngspice bench runs | 732 |
| search time | 201 s |
| mismatch time | 113 s |
| total time | 314 s |

## Seed

The seed takes gm/ID and L per role from the topology's seed values and the tail current at which the hand model gives the UGF target at ss_cold with the allowance for extraction and mismatch.

| Row | Limit | Target | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 50 | 52.09 dB | ss | +12.1 | hit |
| unity_gain_frequency | at least 10 MHz | 13.5 | 14.77 MHz | ss | +4.77 | hit |
| phase_margin | at least 55 deg | 73 | 81.2 deg | ff_hot | +26.2 | hit |
| cmfb_phase_margin | at least 45 deg | 67 | 76.12 deg | ff_hot | +31.1 | hit |
| total_current | at most 60 uA | 52 | 47.77 uA | ff_hot | +12.2 | hit |

## Candidates on 30 mismatch samples at every locked corner

Design in place (design/gmc_cell/sizes.toml), least relative margin on the binding rows +0.164:

| Row | Limit | Target | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 50 | 53.71 dB | ss sample 29 | +13.7 | hit |
| unity_gain_frequency | at least 10 MHz | 13.5 | 13.79 MHz | ss sample 11 | +3.79 | hit |
| phase_margin | at least 55 deg | 73 | 80.08 deg | ff_hot sample 23 | +25.1 | hit |
| cmfb_phase_margin | at least 45 deg | 67 | 80.17 deg | ff sample 25 | +35.2 | hit |
| total_current | at most 60 uA | 52 | 50.14 uA | ff_hot sample 18 | +9.86 | hit |
| cm_error | at most 15 mV | 15 | 11.44 mV | ss_cold sample 29 | +3.56 | hit (stretch) |
| psrr_vdd_diff | 40 dB | 40 | | | | not run: no bench benches/psrr.sp yet |
| psrr_methods_agree | 3 dB | 3 | | | | not run: no bench benches/psrr.sp yet |
| offset_sigma | 2 mV | 2 | | | | not run: no bench benches/offset.sp yet |

### Trial 0: adopted

Nominal worst at the sizing corners: 47.77 uA, 14.77 MHz, 52.09 dB. Hand estimates at ss_cold: offset sigma 2.04 mV, current sigma 2.14 %, CMFB headroom 0.110 V; area estimate 14861 um2.

Least relative margin on the binding rows +0.182.

| Row | Limit | Target | Worst | Where | Margin | Status |
|---|---|---|---|---|---|---|
| dc_gain | at least 40 dB | 50 | 50.87 dB | ss sample 17 | +10.9 | hit |
| unity_gain_frequency | at least 10 MHz | 13.5 | 14.09 MHz | ss sample 27 | +4.09 | hit |
| phase_margin | at least 55 deg | 73 | 81.06 deg | ff_hot sample 7 | +26.1 | hit |
| cmfb_phase_margin | at least 45 deg | 67 | 74.17 deg | ff sample 7 | +29.2 | hit |
| total_current | at most 60 uA | 52 | 49.1 uA | ff_hot sample 20 | +10.9 | hit |
| cm_error | at most 15 mV | 15 | 11.2 mV | ss_cold sample 28 | +3.8 | hit (stretch) |
| psrr_vdd_diff | 40 dB | 40 | | | | not run: no bench benches/psrr.sp yet |
| psrr_methods_agree | 3 dB | 3 | | | | not run: no bench benches/psrr.sp yet |
| offset_sigma | 2 mV | 2 | | | | not run: no bench benches/offset.sp yet |

## Result

Trial 0 meets every binding row on its worst sample and beats the design in place on the least relative margin. Its sizes are in sizes.toml.

| Variable | Value | Unit | Role |
|---|---|---|---|
| i_tail | 17.21 | uA | input pair tail current |
| i_fold | 3 | uA | current of each output branch |
| gmid_in | 22 | 1/V | native input pair |
| l_in | 0.9 | um | native input pair |
| gmid_fold | 9 | 1/V | PMOS folding sources and the bp mirrors |
| l_fold | 7 | um | PMOS folding sources and the bp mirrors |
| gmid_pcas | 16 | 1/V | PMOS cascodes |
| l_pcas | 1 | um | PMOS cascodes and the CMFB PMOS cascodes |
| gmid_ncas | 16 | 1/V | NMOS cascodes |
| l_ncas | 1 | um | NMOS cascodes and the CMFB NMOS cascodes |
| gmid_sink | 12 | 1/V | NMOS sinks driven by the CMFB |
| l_sink | 4 | um | NMOS sinks |
| headroom_fold | 0.12 | V | Vds - Vdsat of the folding sources at tt, set by bpc |
| headroom_sink | 0.12 | V | Vds - Vdsat of the sinks at tt, set by bnc |
| i_core | 2.5 | uA | constant-gm core branch |
| i_bias | 1 | uA | each cascode bias branch, bnc and bpc |
| gmid_core | 14 | 1/V | core diode mb1 and the nbt mirrors |
| l_bias | 6 | um | core, tail and CMFB tail NMOS |
| core_ratio | 8 |  | fingers of mb2 per finger of mb1 |
| i_cm | 0.91 | uA | each CMFB pair device |
| gmid_cm | 24 | 1/V | native CMFB pairs |
| l_cm | 0.9 | um | native CMFB pairs |
| r_degen | 220 | kohm | CMFB degeneration rda and rdb |
| i_cmb | 1.27 | uA | CMFB folded branch |
| gmid_cmcas | 18 | 1/V | CMFB cascodes ka, kb, na, nb |
| gmid_cms | 13 | 1/V | CMFB sinks sa and sb |
| l_cms | 4 | um | CMFB sinks |
| c_comp | 0.3 | pF | CMFB compensation MiM per side |

