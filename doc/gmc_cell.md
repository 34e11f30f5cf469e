# gmc_cell

`gmc_cell` is the transconductor of the Gm-C differential integrator of chapter 4 of the thesis "The floating-gate MOS transistor as non-volatile memory in analog circuits" (sections 4.2 to 4.6), rebuilt in SKY130 with ordinary gates. It is a folded cascode with a native NMOS input pair, a folded differential-difference CMFB amplifier and its own constant-gm bias. This note covers the sizes of trial 14 of `keigm size` (`doc/sizing.md`), adopted for a hand common-mode sigma under 4.5 mV (review finding N1), with the PMOS cascodes xm5 and xm6 lengthened by hand afterwards for the gain at low supply (under Crossings). Two later hand changes, the CMFB loop mend and the core resistor xrb at 43.8 um, are described under CMFB loop mend and Current at the hot low-R crossing. The sizes hold every locked row and every project row on the worst of 30 mismatch samples at each of the seven locked corners after extraction. The hand sizes of the second pass are kept in `tests/cases/sizes_hand.toml`, and trial 0 of the first adopted run, which these sizes replace, in the history of `design/gmc_cell/sizes.toml`.

The figures under Figures and CI time come from `.ci/run` on a clean clone of commit 088ca48 ("Merge branch 'xrbmend'") with an empty HOME, run on this machine on 2026-12-23 from 13:48 UTC in 16 min 22 s, verdict SIGNOFF PASS, 25 of 25 rows and 8 of 8 faults, on the present sizes. Unless a figure elsewhere names another run, it comes from the signoff run of 2026-12-22, 16:28 to 16:41 UTC, on this machine (`make signoff` on the sources of the commit "PMOS cascodes m5, m6 at L 1.5 um and W 41.95 um"), verdict SIGNOFF PASS, 21 of 21 rows and 6 of 6 faults, on the sizes before the CMFB loop mend and before xrb was lengthened.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| VINP, VINN | input | differential input, common mode equal to VCM in the integrator |
| VOUTP, VOUTN | output | differential current output into the load capacitors |
| CMSENSEP, CMSENSEN | input | CMFB sense inputs, tied to VOUTP and VOUTN outside the cell |
| VCM | input | output common-mode reference, 0.5 V nominal |
| VDDA | supply | analog supply, 1.08 to 1.32 V |
| VSSA | supply | analog ground, substrate and p-well tie |

VOUTP is in phase with VINP. Every bench ties CMSENSEP to VOUTP and CMSENSEN to VOUTN, and `cmfb_loop` places its probe between them.

## Circuit

The netlist is rendered by `keigm netlist` from `keigm/topology/folded_cascode.spice.j2` and the adopted sizes in `design/gmc_cell/sizes.toml`, which `keigm size` wrote (its report is `design/gmc_cell/report.md`). Magic extracts every finger as a device of its own, so a device of nf fingers is written as nf repeated instances (`xm3_1` to `xm3_5`). No instance carries `m=`.

| Devices | Role | Size (total W / L, um) |
|---|---|---|
| xm1, xm2 | native input pair (`nfet_03v3_nvt`) | 41.12 / 0.89 in 4 fingers |
| xmt | tail sink, on the core gate `nbt` | 60.36 / 5.25 in 4 fingers |
| xm3, xm4 | PMOS folding sources, on the core gate `bp` | 72.63 / 8.04 in 3 fingers |
| xm5, xm6 | PMOS cascodes, lengthened by hand after the sizing run (under Crossings) | 41.95 / 1.5 in 5 fingers |
| xm7, xm8 | NMOS cascodes | 1.71 / 1.13 |
| xm9, xm10 | NMOS sinks, driven by X | 4.74 / 3.66 in 3 fingers |
| xmb1, xmb2, xrb | constant-gm core, LVT NMOS 1 : 8 with `res_high_po` of 43.8 um (under Current at the hot low-R crossing) | 8.16 / 5.25 in 2 fingers and 65.3 / 5.25 in 5 fingers |
| xmp1, xmp2 | core PMOS mirror, xmp2 is the diode `bp` | 12.88 / 8.04 in 2 fingers each |
| xmpn, xmnc, xmnp, xmpc | cascode gate bias, one diode branch each | |
| xms1 to xms3 | start-up, a weak PMOS pull-up that the core current overrides | |
| xca1, xca2, xcb1, xcb2 | CMFB native pairs, CMSENSEP and CMSENSEN against VCM | 20.25 / 0.9 in 3 fingers |
| xrda, xrdb, xta1 to xtb2 | split tails on `nbt`, joined by `res_xhigh_po` of 22.5 um (under CMFB loop mend) | tails 4.58 / 5.25 |
| xla, xlb, xka, xkb | PMOS loads on `bp` and cascodes of the folded CMFB branch | loads 21.28 / 8.04 in 2 fingers, cascodes 29.7 / 0.89 in 3 fingers |
| xna, xnb, xsa, xsb | NMOS cascode branch, xsa is the diode `xd` and xsb mirrors it into X | cascodes 1.55 / 1.13, sinks 4.0 / 10 in 2 fingers (under CMFB loop mend) |
| xcca, xccb | CMFB compensation, `cap_mim_m3_1` from each output to `nb` | 13.25 x 13.25 |

Every NMOS on `nbt` shares the core's L of 5.25 um, and every PMOS on `bp` shares its L of 8.04 um, so the branch currents are ratios of the core current at every corner.

### Bias

The first pass used a core of 1 x 1 um and 4 x 1 um devices. The sigma of its total current over mismatch was near 13 % of the mean, because the total hangs on four small devices. The linear budget of `python -m keigm.mismatch` (a 1 mV gate step on every device, weighted by the catalogue's Avt over the square root of the gate area) puts almost all of the variance on the core: the diode `xmp2` that every PMOS branch mirrors, the NMOS diode `xmb1`, and the core mirror `xmp1`. The branch devices add less than 1 % of the variance, because a branch error moves one branch while a core error moves all of them.

The core is therefore built from long devices of large area with a large ratio. The NMOS pair is 8.16 / 5.25 against 65.3 / 5.25 (K = 8), and the PMOS mirror is 12.88 / 8.04 on each side at gm/ID 7.7 at tt, so a threshold step moves the mirror ratio little. The folding sources, the CMFB loads and every other device on `bp` follow at L = 8.04 um to keep their ratio to the core exact, and the devices on `nbt` at L = 5.25 um. `keigm size` rejects every trial whose hand estimate of this sigma exceeds 2.5 % at ss_cold, and the adopted sizes read 2.15 % there (`design/gmc_cell/report.md`).

| Total-current sigma at tt | Source | Value |
|---|---|---|
| hand estimate | `python -m keigm.mismatch --corner tt` on the rendered netlist, run on 2026-12-22 | 1.81 % of 38.8 uA |
| simulated, schematic, 300 samples | `signoff sim signoff/gmc_cell.toml op --schematic --corner tt --samples 300`, run on 2026-12-22 | 0.648 uA of 38.8 uA, 1.67 % |
| simulated, schematic, 30 samples | the same with `--samples 30` | 0.519 uA of 38.5 uA, 1.35 % |
| simulated, extracted, 30 samples | the signoff run named at the top | 1.92 % |

The linear budget ignores the current-factor term of the kit's mismatch model, and a sigma from 30 samples is itself uncertain by about 13 %, which the spread of the two 30-sample figures shows. The budget at tt is 55 % `xmp2`, 28 % `xmb1` and 13 % `xmp1`.

The total current still rises with temperature, because the core works near weak inversion and holds gm rather than current. Of the locked corners it is highest at ff_hot (1.32 V, 85 °C, low R), where the worst of 30 extracted samples draws 47.9 uA against the design's own limit of 54 uA and the specification's 60, since xrb was lengthened from 41.51 to 43.8 um (51.2 uA before). The crossing ss at 85 °C with low R and C draws more, 52.0 uA (under Current at the hot low-R crossing).

### CMFB amplifier and its compensation

X is now a high-impedance node. The branch of xka, xna and xsa ends in the diode `xd`, and xsb mirrors it into X against the cascode xkb, so the CMFB amplifier is a folded-cascode stage with a single-ended output. Its DC loop gain is 73.8 dB or more on every extracted sample, against 16 to 19 dB of the first pass with X as a diode.

The CMFB loop then has two high-impedance nodes, X and the outputs, and needs compensation. We compared three returns of the capacitor in a trial on the hand sizes of the second pass with 10 x 10 um capacitors (`signoff sim ... cmfb_loop --schematic`, tt).

| Capacitor from | to | CMFB phase margin |
|---|---|---|
| X | source of the output cascode (sn, sp) | -20.6° |
| each output | X (plain Miller) | 31.1° |
| each output | `nb`, source of the cascode xnb above the X sink (chosen) | 79.6° |
| none | | -30.4° |

The first arrangement is the one the first pass tried (-10° then). The capacitor's current enters the source of the output cascode in phase with X, and the cascode passes it to the output. The sink pulls the output the other way with gm9 times the same voltage, so the two paths cancel at gm9/Cc and leave a right-half-plane zero. The capacitor only loads X and never senses the output, so nothing splits the poles, and X and the outputs remain two low poles with the zero on top.

In the chosen arrangement the capacitor senses the output and returns its current through the low impedance of `nb` into X, as a current-buffer (Ahuja) compensation. The output pole moves out, X becomes the dominant pole and no signal path runs forward through the capacitor. Because `nb` is quiet for differential signals, each capacitor loads its output like a capacitor to ground. On the extraction of an earlier layout, 12 x 12 um (about 0.29 pF) against 10 x 10 um raised the worst CMFB margin from 49.6° to 71.7° and cost about 6 % of the worst UGF.

The output common-mode error under mismatch is the current mismatch of the CMFB loads, tails and sinks divided by the pairs' transconductance. Trial 0 of the first adopted run held `cm_error` at 14.0 mV on the worst of 30 samples, but a 300-sample draw put 14 of 900 samples at ss, ss_cold and ff_hot past the 15 mV stretch row, up to 22.3 mV (review finding N1). `keigm size` now rejects every trial whose hand sigma of the common-mode output exceeds 4.5 mV at ss_cold, about a third of 15 mV, by the same linear budget (`doc/sizing.md`). Trial 14 reads 4.22 mV there and 3.82 mV at tt, against 6.87 mV at ss_cold for trial 0. At tt the budget is 28 % from the loads xla and xlb, 28 % from the four tail halves xta1 to xtb2 and 19 % from the sinks xsa and xsb. The CMFB pairs are 20.25 / 0.9 in 3 fingers at gm/ID 25.9, against 7.38 / 0.9 in 2 fingers, and carry 1.3 uA each; the sinks are 3.24 / 6 against 2.34 / 4.

The worst extracted `cm_error` is now 9.95 mV (ss_cold sample 12). On 300 extracted samples per corner (`studies/cm_tail.py`, output `studies/cm_tail_extracted.txt`, run on 2026-12-22 on trial 14 before the cascode change, which leaves the schematic's cm_error within 0.01 mV), 1 of 900 samples at ss, ss_cold and ff_hot lies past 15 mV (15.54 mV, ss_cold sample 59), and the RMS is 3.5 to 4.1 mV, in line with the hand sigma. The tail is shorter but not gone. A Gaussian of the measured RMS expects about 0.2 samples of 900 past 15 mV, so one such sample is not out of line with it, and the 15 mV stretch row holds no margin at four sigma. The change cost 2.2 uA at tt (38.8 against 36.6 uA by the budget's operating point) and 9 um2 of area (14,546 against 14,537 um2).

Trial 14 had a degeneration of 20.77 um of `res_xhigh_po` and compensation capacitors of 13.99 x 13.99 um (about 0.4 pF). The CMFB loop mend below changed both and the CMFB sinks.

### CMFB loop mend

The `cmfb_loop` bench now takes the phase margin as the least of the first and the last unity crossing and prints the gain margin. On trial 14 with the lengthened PMOS cascodes it read 8.25° (sf sample 23) and a gain margin of 1.04 dB on the schematic, against the locked 45° and the project's 6 dB, with 130 of 210 samples under 45°, because the loop came back to unity near 10 MHz. The hand model also gave the cascode xna only 0.085 V of Vds - Vdsat at ff_hot. We mended both by a hand change of three pairs of CMFB devices.

The peaking pair is X (the gates of the sinks xm9, xm10) and the outputs, coupled through the current buffer, where each MiM returns its current through `nb` and the cascode xnb into X. Past the dominant pole at X, the two nodes form a complex pair near the square root of gm(xnb) gm(xm9) / (Cx Cout), 11.1 MHz with a Q of 1.73 at tt by hand, and the channel transit of the long sinks adds lag to it. The loop first crossed unity at 3 to 4 MHz, and the pair lifted it back to within 1 to 3 dB of unity where the phase had passed -180°. The mirror of the CMFB amplifier had its pole in the same place. Half of the CMFB signal current reaches X through the mirror (the sensing devices drain into `ca`, and xka carries their current to the diode `xd`), the other half directly (the VCM devices into `cb` and through xkb), and the pole of `xd`, gm of xsa over the gates of xsa and xsb, lay at 11.7 MHz. With xsa and xsb at 4.0 / 10 um, twice their gate area, this pole falls to 5 MHz. Above about 10 MHz only the direct half reaches X, so the loop gain at the pair falls by up to 6 dB while the pair itself does not move. The mirror's doublet (a pole at 5 MHz and a zero near 10 MHz) costs phase at the first crossing, so two small changes follow. The MiM goes from 13.99 to 13.25 um a side, which lowers the pair's Q to 1.60 (Q grows with the compensation capacitance), and the degeneration goes from 20.77 to 22.5 um, which lowers the pairs' transconductance into X from 15.6 to 14.7 uS at tt and with it the whole loop gain, the peak included. The longer sinks also need more Vgs at their current, so `xd` sits 12 to 24 mV higher, and the cascode xna, whose source `bnc` holds, gains that much Vds. Their own headroom falls from 0.113 to 0.102 V at ss_cold.

We chose the change by hand with `keigm/handmodel.py` and confirmed each step by simulation. `studies/cmfb_mend.py` (output `studies/cmfb_mend.txt`, run on 2026-12-23 at 10:55 UTC at commit 3c814dc) takes the pairs one at a time by hand at tt, ss_cold and ff_hot, runs the nominal `cmfb_loop` bench before and after, and reads the operating point at ff_hot from `benches/op.sp` on the schematic and on the extracted netlist of run `d_ext_all` below. It finds the CMFB devices by their gate and channel nodes, since Magic names the extracted devices X0 to X94, and prints ngspice's `@m[vds]` and `@m[vdsat]` of one finger of each (the absolute Vds, because the extraction may write drain and source either way round).

| Step, hand model at tt | Gain margin (dB) | Phase margin (deg) | Mirror pole (MHz) | Pair (MHz, Q) |
|---|---|---|---|---|
| trial 14 | 1.67 | 14.4 | 11.75 | 11.14, 1.73 |
| xsa, xsb at 4.0 / 10 um | 6.83 | 81.5 | 5.06 | 11.14, 1.73 |
| and MiM at 13.25 um | 8.22 | 78.2 | 5.06 | 11.14, 1.60 |
| and xrda, xrdb at 22.5 um (adopted) | 8.75 | 78.3 | 5.06 | 11.14, 1.60 |

The table gives the worst of 30 mismatch samples at the seven locked corners, from `signoff sim signoff/gmc_cell.toml BENCHES --samples 30 -j 1` on 2026-12-23, with and without `--schematic`. Each run is named by the name of its `--out` folder, which is not committed, and its start in UTC. Before is commit 44707f0, after is commit 91b581e, whose sizes are the present ones.

| Figure | Before, schematic | After, schematic | Before, extracted | After, extracted |
|---|---|---|---|---|
| cmfb_loop pm_deg (deg) | 8.25 (sf #23) | 70.34 (ff #5) | 60.27 (ff #19) | 58.67 (ff #15) |
| cmfb_loop gm_db (dB) | 1.04 (sf #6) | 7.38 (sf #23) | 2.62 (ff #17) | 7.50 (tt #7) |
| cm_error (mV) | 8.53 (ss_cold #2) | 8.22 (ss_cold #2) | 9.95 (ss_cold #12) | 12.96 (ss_cold #13) |
| total_current (uA) | 51.52 (ff_hot #2) | 51.52 (ff_hot #2) | 51.18 (ff_hot #10) | 51.12 (ff_hot #8) |
| unity_gain_frequency (MHz) | 14.32 (ss #14) | 14.74 (ss #14) | 12.8 (ss) | 13.13 (ss #19) |
| xna Vds - Vdsat at ff_hot without mismatch, hand and op (V) | 0.085, 0.085 | 0.109, 0.109 | not run | 0.109 (x26, Vds 0.227, Vdsat 0.117) |
| runs | `before_sch` (10:41 UTC), xna from `studies/cmfb_mend.txt` | `d_sch_cmfb` (10:10), `d_sch` (10:47), xna from `studies/cmfb_mend.txt` | `before_ext_cmfb` (10:58), `before_ext_offset_op` (09:58), the UGF from the signoff run named at the top | `d_ext_cmfb` (10:10), `d_ext_all` (10:12), xna from `studies/cmfb_mend.txt` |

The other rows on the extracted cell, worst of 30 samples, before as this note and `signoff/gmc_cell.toml` give them for trial 14 and after from `d_ext_all` and `d_ext_aggressor` (10:37 UTC):

| Row | Limit | Before | After |
|---|---|---|---|
| dc_gain, dc_gain_margin | 40, 46 dB | 56.3 dB (ss) | 56.03 dB (ss #8) |
| phase_margin | 55 deg | 68.8 deg (ff_hot) | 68.34 deg (ff_hot #5) |
| psrr_vdd_diff, psrr_margin | 40, 55 dB | 63.1 dB (ss_cold) | 61.77 dB (ss_cold #17) |
| psrr_matched (no mismatch) | 80 dB | 96.3 dB | 92.06 dB (ss) |
| cmrr_low_frequency, cmrr_1mhz | 60 dB | 75.7, 69.8 dB | 72.07, 71.10 dB |
| startup_settled, startup_time | 1, 20 us | every sample settled | every sample settled, 3.76 us |
| offset_worst | 8 mV | 4.20 mV | 5.62 mV (ss #7) |
| swing_margin, swing_skew, swing_low_supply | 0.92 V, 25 mV, 0.55 V | 1.007 V, 10.2 mV, 0.649 V | 1.001 V, 9.83 mV, 0.636 V |
| aggressor_disturbance | 2 uV | 1.63 uV (ff_hot #30) | 1.75 uV (ff_hot #25) |
| input_noise (stretch, nominal) | 30 nV/rtHz | 22.9 | 22.85 |

On a redraw of 300 samples per corner (`--samples 300 --seed 11`, schematic, run `d_sch300_cmfb` from 10:12 UTC) the loop holds 69.54° (ff sample 110207) and 6.97 dB (sf sample 110007). On the extracted cell at ff, the corner of its worst sample, a redraw of 300 samples (`signoff sim signoff/gmc_cell.toml cmfb_loop --corner ff --samples 300 --seed 11 -j 2` at commit efecfe2, 2026-12-23 from 12:48 UTC) holds 58.34° (sample 110247) and 7.28 dB (sample 110289), against 58.67° and 7.50 dB on the 30 samples of the default draw. Every other row of `signoff/gmc_cell.toml` holds on the extracted cell as before (run `d_ext_all`, and `d_ext_aggressor` for the aggressor row), with two exceptions that the change does not cause. The stretch row `swing` misses at ss as before (0.693 against 0.691 Vppd). The stretch row `offset_sigma` reads 2.25 to 2.29 mV against 2 mV, where trial 14 read 1.80 to 1.83 mV in the signoff run. The CMFB devices carry no differential signal, and on the schematic, whose samples draw the same numbers before and after because the netlist keeps its order, the offset sigma is 2.1441 against 2.1442 mV and the worst offset 5.5535 mV in both. Magic numbers the extracted devices in layout order, so any change of the layout gives every device of the extracted cell a new draw, and trial 14 itself reads 2.13 to 2.18 mV on a redraw (`signoff sim ... offset op --samples 30 --seed 11`, run `before_ext_offset_op_seed11`). The stretch row held on the earlier draw only. The worst extracted `cm_error` rises on the new draw from 9.95 to 12.96 mV, while on the schematic's unchanged draw it falls from 8.53 to 8.22 mV, because the larger sinks match better than the longer degeneration costs; `cm_error` was not run on another draw of the extracted cell. It holds the 15 mV stretch row and the start-up bench's check, with 2 mV to spare.

We recorded three tries. The first (xsa, xsb at 4.0 / 10 um and the MiM at 13 um, degeneration kept) held the schematic (68.2°, 7.06 dB) but read 54.4° on the extracted cell at ff (runs `a_sch_cmfb`, `a_ext_cmfb`), because the layout's capacitance adds some 13° of lag at the first crossing. No one node carries it: a nominal run at ff of the extracted netlist with the wiring capacitance of one net taken out gains 8° for X, 4° for `ca` and `cb` together and 2° each for the bias nets and `sn`, `sp` (scratch decks outside the tree, not committed). The second kept the MiM and took the degeneration to 27 um with the sinks in one finger each, to fit the longer resistors into the width of the bottom band. It held the loop with more margin (75.0° and 7.03 dB on the 300-sample redraw, 68.3° and 7.22 dB extracted) and the cell at 14,868 um2, but its new draw put the extracted `cm_error` at 14.71 mV, within 0.3 mV of the 15 mV with which the start-up bench counts the cell as settled, and one ff sample of the swing bench past the end of its sweep (runs `c2_*`). The third, adopted, keeps the sinks in two fingers and the degeneration short enough that the cell is 111.89 x 133.44 um (14,930 um2), under the 15,000 um2 stretch row.

### Changes from the plan

- **Core device.** The plan asks for a native core device with lifted gates. A trial deck of the first pass lost regulation at sf, 27 °C and at ff, 85 °C, 1.08 V, so the core is LVT, as the plan's open question allows.
- **CMFB compensation.** The plan returned the capacitor to the source of the NMOS cascode M7, M8 of the output stack. That is the arrangement with the right-half-plane zero above. The capacitor now returns to the cascode source inside the CMFB amplifier.

## Sizing run

The sizes come from `make size` (`keigm size specs/gmc_cell.toml --topology folded-cascode --cmfb diff-pair --sampler tpe --trials 200 --seed 7`), run on 2026-12-22 from 07:00 UTC on this machine, whose report is `design/gmc_cell/report.md` (`doc/sizing.md` describes the run). Of 201 trials, 162 were rejected by the hand prechecks before simulation (1 of them for the common-mode sigma), 39 were simulated and 4 were on target at every sizing corner. The design in place, trial 0 of the earlier run, failed the common-mode sigma precheck (6.87 mV at ss_cold against 4.5 mV) and so set no bar. Trial 14 ran on the lock's 30 mismatch samples at all seven corners on the schematic, beside trial 0.

| Row | Limit | Trial 0, worst sample | Trial 14, worst sample |
|---|---|---|---|
| dc_gain | at least 40 dB | 50.87 dB (ss, sample 17) | 48.96 dB (ss, sample 2) |
| unity_gain_frequency | at least 10 MHz | 14.09 MHz (ss, sample 27) | 14.44 MHz (ss, sample 14) |
| phase_margin | at least 55 deg | 81.06 deg (ff_hot, sample 7) | 82.06 deg (ff_hot, sample 23) |
| cmfb_phase_margin | at least 45 deg | 74.17 deg (ff, sample 7) | 79.71 deg (ff, sample 12) |
| psrr_vdd_diff | at least 40 dB | 63.08 dB (ss_cold, sample 8) | 60.84 dB (ss_cold, sample 8) |
| psrr_methods_agree | at most 3 dB | 0.032 dB (ss, sample 20) | 0.084 dB (tt, sample 20) |
| total_current | at most 60 uA | 49.10 uA (ff_hot, sample 20) | 51.62 uA (ff_hot, sample 2) |
| cm_error (stretch) | at most 15 mV | 11.20 mV (ss_cold, sample 28) | 8.54 mV (ss_cold, sample 2) |
| least margin relative to each limit | | +0.182 | +0.140 |

Trial 14 gives up relative margin (the current at ff_hot binds) for a common-mode error whose hand sigma lies under 4.5 mV. The table is on the schematic, and the figures below are on the extraction.

## Figures

Extracted netlist, worst of 30 mismatch samples at each corner, from the CI run named at the top. `studies/worst_by_corner.py build/signoff/gmc_cell/spec/values.csv` writes the table from the run's values. UGF, current, CM error and offset are worst at their own corner, gain, margins and swing are least.

| Row | tt | ss | ss_cold | ff | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|
| dc_gain (dB) | 61.5 | 56.6 | 60.8 | 63 | 61.2 | 61 | 61.8 |
| unity_gain_frequency (MHz) | 15.1 | 12.7 | 13.5 | 18.5 | 17 | 15 | 15.2 |
| phase_margin (deg) | 70.1 | 70.9 | 71.5 | 69.6 | 68.4 | 71.2 | 68.7 |
| cmfb_phase_margin (deg) | 67.4 | 73 | 71.6 | 57.5 | 60.5 | 67.7 | 66.9 |
| CMFB loop gain at DC (dB) | 88.7 | 77.3 | 85.6 | 91 | 90 | 89.5 | 86.9 |
| total_current (uA) | 37.5 | 36.4 | 28.7 | 37.9 | 47.9 | 37.1 | 37.9 |
| cm_error (mV, stretch) | 9.4 | 9.72 | 10.4 | 9.23 | 8.68 | 9.65 | 9.17 |
| psrr_vdd_diff (dB) | 68.6 | 70.2 | 64.1 | 68.6 | 69.9 | 67.6 | 69.7 |
| CMRR at 1 kHz (dB) | 74.4 | 72.5 | 74.8 | 75.8 | 74.7 | 73.2 | 75.4 |
| CMRR at 1 MHz (dB) | 72.1 | 70.9 | 69.1 | 72.6 | 73.2 | 71.9 | 71.6 |
| offset, worst absolute (mV) | 6.84 | 6.86 | 6.76 | 6.8 | 6.89 | 6.84 | 6.84 |
| swing (Vppd, 40 dB) | 1.18 | 0.664 | 1.21 | 1.25 | 1.03 | 1.18 | 1.16 |
| offset sigma of 30 samples (mV, stretch) | 2.72 | 2.72 | 2.69 | 2.71 | 2.74 | 2.71 | 2.72 |
| input noise at 1 MHz, nominal (nV/rtHz, stretch) | 19.2 | 23.5 | 16.8 | 14.7 | 20.5 | 19.4 | 18.9 |
| swing, nominal (Vppd, stretch) | 1.21 | 0.725 | 1.3 | 1.3 | 1.07 | 1.22 | 1.18 |
| total_current sigma (% of mean) | 1.45 | 1.38 | 1.74 | 1.53 | 1.29 | 1.53 | 1.38 |

Every locked row and every project row holds on its worst sample. The tightest are the CMFB phase margin at ff (57.5° against the design's 55), the UGF at ss (12.7 MHz against the design's 11) and the current at ff_hot (47.9 uA against the design's 54). The start-up row settles in every sample. Of the stretch rows, noise, CM error and area are met. The swing is not met at ss (under Swing attempts), and the offset sigma reads 2.69 to 2.74 mV on this draw of the extracted cell against 2 mV (under CMFB loop mend and in `signoff/pending`). The guaranteed FOM, worst-sample UGF times 1 pF over worst-sample current, is 12.7 MHz pF / 47.9 uA = 265 MHz pF/mA, against 251 before the CMFB loop mend and xrb.

### PSRR

`benches/psrr.sp` gives the gain from VDDA and from VSSA to the differential and to the common-mode output at 1 MHz by .ac, each over the differential gain of the `diff_loop` configuration at the same frequency, and again the VDDA-to-differential figure from a 10 mV, 1 MHz sine on VDDA read by a coherent single-bin DFT over eight whole periods after 4 us of settling (`keigm/checks/psrr_fft.py`, the bench's post script). Worst sample per corner, with the sample number, from `studies/psrr_by_corner.py` on the signoff run (output `studies/psrr_extracted.txt`):

| Figure | tt | ss | ss_cold | ff | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|
| VDDA to differential, .ac (dB) | 70.1 (#30) | 72.7 (#28) | 63.1 (#18) | 69.2 (#30) | 71.9 (#30) | 68.9 (#30) | 71.3 (#30) |
| VDDA to differential, transient FFT (dB) | 70.1 (#30) | 72.7 (#28) | 63.0 (#18) | 69.2 (#30) | 71.9 (#30) | 68.9 (#30) | 71.3 (#30) |
| difference of the two methods (dB) | 0.124 (#25) | 0.125 (#27) | 0.151 (#25) | 0.00402 (#14) | 0.0231 (#13) | 0.0387 (#25) | 0.0625 (#25) |
| VDDA to common mode (dB) | 37.0 (#6) | 19.2 (#22) | 30.0 (#17) | 41.4 (#3) | 40.0 (#4) | 37.5 (#4) | 33.0 (#18) |
| VSSA to differential (dB) | 59.2 (#18) | 59.1 (#18) | 53.5 (#18) | 59.4 (#18) | 62.7 (#18) | 58.8 (#18) | 59.3 (#18) |
| VSSA to common mode (dB) | 10.0 (#4) | 10.0 (#29) | 8.5 (#4) | 12.2 (#4) | 12.0 (#4) | 9.9 (#4) | 10.3 (#4) |

Both locked PSRR rows hold on all 210 samples: 63.1 dB against 40 dB, and the two methods within 0.151 dB against 3 dB. On 300 extracted samples at ss_cold the worst reads 60.5 dB (`signoff sim signoff/gmc_cell.toml psrr --corner ss_cold --samples 300`, run on 2026-12-22 at 16:50 UTC). The differential figures exist only through mismatch. The common-mode rejection is poor, because the CMFB loop has little gain left at 1 MHz (it crosses unity near 3 to 5 MHz): a supply step reaches the output common mode nearly whole from VSSA and 19 dB down from VDDA at ss. No locked row holds the common-mode figures; the integrator sees them only through its own common-mode rejection.

The numerical floor of the transient method (`studies/psrr_floor.py`, output `studies/psrr_floor.txt`) was found first, on the schematic without mismatch, whose true differential supply response is zero by symmetry. On the present sizes (run on 2026-12-22 at 16:48 UTC) the transient reads 209 to 225 dB and .ac 229 to 258 dB over the seven corners, so the floor lies more than 140 dB under the worst sample, far past the 20 dB asked. Trial 14 before the cascode change read 211 to 219 dB. The bench's step (5 ns) and ngspice's default tolerances were kept.

The tests of the FFT script (`tests/test_psrr_fft.py`) hold a pure sine on a whole number of periods within 0.1 dB, refuse a record that is not a whole number of periods, keep a 2 MHz tone out of the 1 MHz bin, fail on a missing or garbled waveform file, and run the bench on a behavioural cell (`tests/cases/gmc_supply_macro.sp`) whose supply gain is known, holding both methods to the hand value.

### Offset, CMRR, noise and swing

Extracted netlist, from the signoff run named at the top (`studies/worst_by_corner.py`). Worst of 30 samples per corner, except the stretch rows of one nominal value per corner and the offset sigma.

| Figure | tt | ss | ss_cold | ff | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|
| offset, worst absolute (mV) | 4.16 | 4.2 | 4.18 | 4.12 | 4.17 | 4.19 | 4.13 |
| offset sigma of 30 samples (mV, stretch) | 1.82 | 1.83 | 1.81 | 1.8 | 1.82 | 1.82 | 1.81 |
| CMRR at 1 kHz (dB) | 77.8 | 75.7 | 77.6 | 79.6 | 78.2 | 76.8 | 78.6 |
| CMRR at 1 MHz (dB) | 73 | 72.6 | 69.8 | 73.1 | 75.5 | 73.3 | 72.5 |
| input noise at 1 MHz, nominal (nV/rtHz, stretch) | 18.7 | 22.9 | 16.4 | 14.3 | 20 | 18.9 | 18.5 |
| swing where the gain holds 40 dB (Vppd) | 1.16 | 0.649 | 1.22 | 1.21 | 1.01 | 1.16 | 1.13 |
| swing, nominal (Vppd, stretch) | 1.19 | 0.691 | 1.28 | 1.28 | 1.04 | 1.2 | 1.15 |

**Offset.** `benches/offset.sp` reads the differential input at which the cell balances in unity feedback. The offset rows compare as follows at tt.

| Offset at tt | Source | Value |
|---|---|---|
| hand sigma | `python -m keigm.mismatch --corner tt`, 46 % each from xm1 and xm2 | 1.97 mV |
| sigma, schematic, 300 samples | `signoff sim signoff/gmc_cell.toml offset --schematic --corner tt --samples 300`, run on 2026-12-22 on trial 14 before the cascode change | 1.98 mV, worst 6.60 mV |
| sigma, extracted, 30 samples | the signoff run | 1.82 mV, worst 4.16 mV |

The stretch row `offset_sigma` (2 mV) holds at every corner on this draw, but a 30-sample sigma is uncertain by about 13 %, and the schematic draw of trial 14 before the cascode change read 2.12 to 2.15 mV. The project row `offset_worst` holds the worst absolute sample at 8 mV, about four hand sigmas, so that a systematic offset fails where a sigma would not see it. The half-W input fault reads 21.9 to 43.8 mV on every sample (faults check of the run of 15:33 UTC on trial 14 before the cascode change).

**CMRR.** `benches/cmrr.sp` divides the gain from a 1 V differential source in the feedback wires by the gain from a 1 V common-mode source at the same place, at 1 kHz and 1 MHz. The differential response to the common mode lives only in mismatch. The project rows `cmrr_low_frequency` and `cmrr_1mhz` hold 60 dB: at 60 dB the 15 mV common-mode error that a preceding stage may carry moves the differential input by 15 uV. The clean cell held 65.3 dB on 300 schematic samples at ss on trial 14 before the cascode change.

**Noise.** `benches/noise.sp` runs `.noise` with the input source in one feedback wire, so the output noise over that source's gain is the noise at the cell's input. It is 18.7 nV/rtHz at 1 MHz at tt and 41 nV/rtHz at 10 kHz, where flicker noise dominates. The hand model, with each device model's γ from the kit (`doc/char.md`), gives 18.2 nV/rtHz at tt, and `tests/test_handmodel.py` holds the two within 15 %. The worst corner is ss at 22.9 nV/rtHz, under the 30 of the stretch row.

**Swing.** `benches/swing.sp` ramps a source in the feedback wires slowly from +0.9 to -0.9 V, so that the differential output follows it across its range, and `keigm/checks/swing.py` takes the incremental gain as the change of the output over the change of the input at each point. The swing is the range of the output around the peak where the gain holds the 40 dB of the gain row. A DC sweep of the same deck gave the same swing within 0.2 % at ss and the same gains as an .ac run at three points, but it restarts the solver at most points and landed once on the false operating point.

By hand at tt, the output stays in its flat region while every device of both stacks keeps Vds over Vdsat. The source of the NMOS cascode sits at 0.221 V and xm7 has a Vdsat of 0.128 V, so the low side ends at 0.349 V. The folding node sits at 0.906 V and xm5 has 0.081 V, so the high side ends at 0.825 V (`studies/operating_point.txt`). Around the 0.5 V common mode the low side allows 0.151 V, so both outputs swing together over 0.60 Vppd before a device leaves saturation. The bench reads 0.42 Vppd within 1 dB of the peak and 1.16 Vppd at 40 dB, because the gain falls slowly past the edge. By this reading the low side is the nearer edge at tt, and at ss (0.394 V against 0.666 V) and ff_hot (0.438 V against 0.847 V) as well, but at ss the 40 dB range ends on the high side (under Swing attempts).

The stretch row `swing` (0.8 Vppd, nominal) is not met at ss, where the cell reads 0.69 Vppd at 1.08 V and 85 °C. The project rows hold the design's own swing on 30 samples: `swing_margin` 0.92 Vppd at the corners of 1.2 V and over, and `swing_low_supply` 0.55 Vppd at the locked 1.08 V corners (ss, ss_cold). It fails at ff, 1.08 V, 85 °C with low R and C (under Crossings). The attempts at the stretch row follow.

### Swing attempts

By hand at ss (`studies/swing_attempts.py hand`, operating point without mismatch), the low side of an output ends where the NMOS cascode xm7 leaves saturation, at V(sn) + Vdsat7 = 0.243 + 0.151 = 0.394 V. The NMOS cascode bias holds sn 87 mV over the sinks' Vdsat of 0.156 V, so a bias that tracked the sinks exactly would take this edge down to Vdsat9 + Vdsat7 = 0.307 V. The high side ends where the PMOS cascode xm5 leaves saturation, at V(fp) - Vdsat5 = 0.757 - 0.091 = 0.666 V, which is VDDA less Vdsat3 + Vdsat5 (0.230 + 0.091 V) and the 93 mV that the PMOS cascode bias leaves the folding source xm3. The 40 dB range does not end at the nearer of the two edges, though. Each output's resistance is set by its PMOS stack, 3.2 Mohm at ss (gm5 ro5 over the folding node's conductance, most of it the native input device's), while its NMOS stack holds 61 Mohm. The output that swings low can therefore lose most of its NMOS stack's gain before the differential gain shows it, and the output that swings high cannot. At the 40 dB edges at ss the high output sits at 0.673 V, 7 mV past its hand edge, and the low output at 0.327 V, 67 mV past its own. At ss the row is held by the PMOS side, that is by Vdsat3 + Vdsat5 and the margin of xm3, and not by the NMOS cascode bias.

The attempts bear this out. Every figure comes from `studies/swing_attempts.py` and its variants under `studies/swing_attempts/`, whose runs and full tables are in `studies/swing_attempts.txt` (runs of 2026-12-23 from 09:09 UTC). The extracted figure is the nominal swing at ss, and the other figures are the worst of 30 schematic samples at every corner (seed 1), beside the adopted cell on the same draw.

| Attempt | Change | Extracted swing at ss (Vppd) | Rows it moves, worst of 30 schematic samples (adopted) | Verdict |
|---|---|---|---|---|
| 1 | VCM from 0.5 V to 0.53 V, the centre of the hand window at ss, in every bench | 0.577 | not run on samples, since the swing falls | Misses. The high side binds, and the higher input common mode takes Vds from the native pair, so the peak gain at ss falls by 1.9 dB. |
| 1b | VCM 0.45 V, near the centre of the 40 dB range at ss | 0.813 | `swing_margin` 0.799 Vppd at ff_hot (0.991), `swing_low_supply` 0.787 Vppd (0.640), `dc_gain` 58.1 dB (56.1), one ff sample on the false operating point | Meets the stretch row at every corner but misses `swing_margin`, and it moves the port's specification. |
| 2 | NMOS cascode bias diode xmnc from W 0.56 to 0.7 um, so that the sinks keep 36 to 50 mV over their Vdsat at every corner (68 to 97 mV) | 0.691 | `swing_margin` 0.950 Vppd (0.991), `psrr_margin` 62.3 dB (63.8), `cmfb_phase_margin` 74.1° (5.7°), `cmfb_gain_margin` 2.79 dB (0.78) | Misses, because the low side that it moves does not bind at ss. |
| 3 | sinks xm9, xm10 from W 4.74 to 14.22 um at the same L and current, Vdsat9 0.156 to 0.099 V at ss | 0.701 | `swing_margin` 1.189 Vppd (0.991), `input_noise` 23.7 nV/rtHz (22.9), `cmfb_phase_margin` 50.0° (5.7°), `cmfb_gain_margin` 4.11 dB (0.78) | Misses at ss, where the edge of xm7 stays where the bias puts it. At ff_hot, where the low side does bind, the nominal swing rises from 1.04 to 1.24 Vppd. |
| 4 | PMOS cascode bias diode xmpc from W 0.48 to 0.64 um, so that bpc and the folding nodes rise by 47 mV at ss | 0.847 | `swing_low_supply` 0.806 Vppd (0.640), `unity_gain_frequency` 13.7 MHz (14.2), `swing_skew` 14.2 mV (12.9) | Meets at every corner, and every locked and project row that the adopted cell holds also holds on 30 extracted samples. |

Attempt 4 trades the margin of the folding sources for swing. xm3 keeps 32 to 46 mV of Vsd over Vdsat at the seven corners against 66 to 93 mV, and the peak gain falls by 0.8 dB at tt and rises by 1.0 dB at ss. On 30 extracted samples at every corner (default draw) it reads `dc_gain` 57.5 dB, `unity_gain_frequency` 12.4 MHz, `phase_margin` 68.5°, `cmfb_phase_margin` 60.2°, `swing_low_supply` 0.798 Vppd and `aggressor_disturbance` 1.71 uV, against 56.3 dB, 12.8 MHz, 68.8°, 0.649 Vppd and 1.63 uV of the signoff run named at the top. `cmfb_gain_margin` reads 2.79 dB, under the design's 6 dB, as it was for the design in place before the CMFB loop mend. Outside the benches it costs headroom in the hand model. bpc also biases the CMFB cascodes xka and xkb, so the CMFB load xla keeps 0.091 V of Vds - Vdsat at ss_cold (`keigm hand`, 0.123 V adopted), under the 0.1 V that the review asks of every CMFB device there. xka and xkb at twice their width (59.4 um) give it back by hand (0.117 V), but that change was not run on the benches.

### Offset sigma attempts

The stretch row `offset_sigma` (2 mV) misses on the extracted cell (2.69 to 2.74 mV in the CI run of 088ca48), and the cell's own sigma lies near 2 mV, so a draw of 30 meets or misses it by chance (under Current at the hot low-R crossing). The linear budget of `keigm.mismatch` at tt puts 93.0 % of the offset variance on the input pair xm1, xm2, 4.5 % on the sinks xm9, xm10 and 2.2 % on the folding sources xm3, xm4 (`studies/offset_attempts.txt`). With every term but the pair's removed, the budget would still read 1.89 mV, so longer or wider folding sources and sinks, or another split of gm/ID between the pair and the loads, cannot reach the row with margin. Only the pair's gate area can. On 300 schematic samples the budget agrees with the simulation within 3 % (1.959 against 1.975 mV at tt), so the 2.14 mV of the 30-sample schematic draw is the draw and not a term that the budget leaves out.

The native device has no model bin past L = 0.905 um, so the gate area grows by fingers of the same width (10.28 um) at the same current. The pair's gm/ID then rises from 22.2 to 24.5 at twice the width, instead of staying where it was. The pair at twice the width and twice the current, which keeps gm/ID, was not tried: it adds 18 uA at tt and takes the worst current at ff_hot (48.2 uA) past the project's 54 uA. The layout draws a length of 0.905 um as 0.91 um, past the last bin, so every extracted run of attempt 1 at L = 0.905 um failed with no model for the native device. Attempt 1 was rebuilt at the adopted L of 0.89 um, and attempts 2 and 3 at 0.905 um ran on the schematic only.

| Attempt | Change | Hand sigma at tt (mV) | Schematic sigma of 300 at tt (mV) | Other rows moved, worst of 30 schematic samples at seven corners (adopted) | Area cost | Verdict |
|---|---|---|---|---|---|---|
| adopted | xm1, xm2 41.12 / 0.89 um in 4 fingers | 1.959 | 1.975 (1.989 at ss) | `offset_sigma` 2.15 mV at ss on 30 samples | 14,945 um2 | misses on 30 samples by chance |
| 1 | xm1, xm2 82.24 / 0.89 um in 8 fingers, twice the gate area (first run at 0.905 um) | 1.424 (1.413 at 0.905 um) | 1.463 (1.453 at 0.905 um, 1.457 at ff_hot) | `dc_gain` 56.75 dB (56.34), `unity_gain_frequency` 14.13 MHz (13.95), `phase_margin` 73.99° (75.44), `cmfb_phase_margin` 69.80° (70.00), `cmfb_gain_margin` 6.67 dB (7.19), `total_current` 48.07 uA (48.22), `input_noise` 21.9 nV/rtHz (23.5); `offset_sigma` 1.20 mV at ff_hot on 30 samples (2.15 at ss). At 0.905 um every bench on 30 samples held every locked and project row. | none: 14,945 um2 by signoff's figure, outline 111.89 x 133.44 um, because the pair's rows stay shorter than the widest row | meets with margin on the schematic and on 30 extracted samples (1.67 to 1.70 mV), but its layout misses `psrr_matched` (71.4 against 80 dB), so it cannot be adopted as drawn |
| 2 | xm1, xm2 61.68 / 0.905 um in 6 fingers | 1.612 | 1.699 (1.715 at ss) | `dc_gain` 56.55 dB, `unity_gain_frequency` 13.93 MHz, `phase_margin` 74.51°, `cmfb_gain_margin` 6.85 dB, `input_noise` 22.5 nV/rtHz, `cm_error` 6.16 mV; `offset_sigma` 2.007 mV at ss on its own 30-sample draw | none by the estimate, not drawn | under 1.85 mV on 300 samples, yet misses the row on its own 30-sample draw, so it leaves the row to chance |
| 3 | xm1, xm2 51.4 / 0.905 um in 5 fingers | 1.752 | 1.769 (1.782 at ss) | `dc_gain` 57.05 dB, `unity_gain_frequency` 13.87 MHz, `phase_margin` 74.82°, `cmfb_gain_margin` 6.90 dB, `input_noise` 22.9 nV/rtHz, `cm_error` 5.93 mV; `offset_sigma` 1.940 mV at ss on 30 samples | none by the estimate, not drawn | 4 % under 1.85 mV, too little margin for a draw of 30 |

Attempts 2 and 3 ran the benches that a pair change can move (`diff_loop`, `cmfb_loop`, `op`, `noise`, `offset`) and so did attempt 1 at L = 0.89 um, whose first run at 0.905 um ran every bench. The mismatch draw depends on the netlist's devices, so every attempt draws its samples afresh, and a row that the pair cannot move (`cm_error`, 8.01 mV adopted against 5.93 to 8.87 mV) shows how far a draw of 30 moves a worst figure. By hand the larger pair raises gm1 by 6 to 10 % at the same current, adds 0.02 to 0.06 pF to each output through its gate, lowers the folding pole from 70.8 to 65.4 MHz at tt and costs up to 1.7° of phase margin. The current does not move, and the CMFB gain margin moves by at most 0.4 dB by hand. The simulations bear this out: the worst UGF and gain rise a little, the phase margin falls by 1.5°, the noise falls by 1.5 nV/rtHz and the current does not move.

Attempt 1 is the only one that holds the row with margin. On 30 extracted samples at the seven corners (commit f49de95) it reads 1.67 to 1.70 mV, and 1.542 mV on 300 extracted samples at tt, against 2.69 to 2.74 mV and 2.113 mV (seed 11) for the adopted cell. The rows that it can move read, against `ext_all` of the adopted cell (under Current at the hot low-R crossing): `unity_gain_frequency` 12.31 MHz (12.66), `phase_margin` 65.44° (68.44), `cmfb_phase_margin` 56.95° (57.47), `cmfb_gain_margin` 6.87 dB (6.82), `total_current` 48.55 uA (47.94), `input_noise` 21.9 nV/rtHz (23.5), `cm_error` 7.90 mV (10.44), `psrr_vdd_diff` 63.03 dB (64.08), `cmrr_low_frequency` 67.99 dB (72.47), `cmrr_1mhz` 66.74 dB (69.14) and `offset_worst` 3.40 mV (6.89). Every one of these holds, but the project row `psrr_matched`, the PSRR of the extracted cell without mismatch, falls from 90.91 to 71.37 dB (sf) against its 80 dB. The schematic reads 232 dB, so the loss lies in the drawing of the pair's 16 fingers and not in its size. The two halves of the new layout differ. On its extracted netlist the folding node fp carries 94.5 fF and fn 89.3 fF, and the outputs 58.1 and 56.6 fF, where the adopted layout, rebuilt and extracted in the same way (commit 8d5a0b5, 15:33 UTC), holds 72.0 and 72.1 fF and 58.2 and 58.6 fF, while the pair's 16 fingers are extracted alike. We read the miss as the routing of the folding nodes around the larger pair, but we have not traced it to one wire. The generated floorplan would have to place and route the larger pair symmetrically before attempt 1 can be adopted. That is layout work that we did not do, and the aggressor and start-up benches were not run on the extracted cell.

| Run | Command | Commit | Start (UTC) |
|---|---|---|---|
| hand | `studies/offset_attempts.py --sizes SIZES`, SIZES the sizes of 732316e, output `studies/offset_attempts.txt` | named in the output | named in the output |
| adopted, 300 at tt and ss | `signoff sim signoff/gmc_cell.toml offset --schematic --samples 300 --corner tt -j 2`, and `--corner ss` | 732316e | 14:18, 14:29 |
| adopted, 30 | `signoff sim signoff/gmc_cell.toml diff_loop cmfb_loop op noise offset --schematic --samples 30 -j 2` | 732316e | 14:19 |
| 1 at 0.905 um, 300 at tt | `signoff sim signoff/gmc_cell.toml offset --schematic --samples 300 --corner tt -j 2` | the sizes of 041ea98, run on the tree of 732316e before the commit | 14:29 |
| 1 at 0.905 um, 30 | `signoff sim signoff/gmc_cell.toml diff_loop cmfb_loop op startup psrr offset cmrr noise swing aggressor --schematic --samples 30 -j 2` | the same | 14:30 |
| 1 at 0.905 um, 300 at ff_hot | the 300-sample run with `--corner ff_hot` | c99c80f | 15:02 |
| 1 at 0.905 um, layout and extraction | `make -o .venv/bin/keigm all`, `signoff run signoff/gmc_cell.toml --only drc,lvs,pex` (pass), then `signoff sim` on the extracted cell, where every run found no model | e18c71c, c99c80f | 14:55, 14:58 |
| 2 and 3, 300 at tt | `signoff sim studies/offset_attempts/signoff_NAME.toml offset --schematic --samples 300 --corner tt -j 1` | e18c71c | 14:55, 14:56 |
| 2 and 3, 30 | `signoff sim studies/offset_attempts/signoff_NAME.toml diff_loop cmfb_loop op noise offset --schematic --samples 30 -j 2` | c99c80f | 15:03, 15:07 |
| 2 and 3, 300 at ss | the 300-sample run with `--corner ss -j 2` | 4940f6a | 15:26, 15:27 |
| 1, layout and extraction | `make -o .venv/bin/keigm all`, `signoff run signoff/gmc_cell.toml --only drc,lvs,pex` (pass, area 14,945 um2) | f49de95 | 15:12 |
| 1, 300 at tt | `signoff sim signoff/gmc_cell.toml offset --schematic --samples 300 --corner tt -j 2`, and without `--schematic` | f49de95 | 15:12, 15:21 |
| 1, extracted, 30 | `signoff sim signoff/gmc_cell.toml diff_loop cmfb_loop op noise offset cmrr psrr --samples 30 -j 2` | f49de95 | 15:13 |
| 1, schematic, 30 | `signoff sim signoff/gmc_cell.toml diff_loop cmfb_loop op noise offset --schematic --samples 30 -j 2` | f49de95 | 15:22 |

NAME is `pair_1p5x` or `pair_1p25x`, whose configurations differ from `signoff/gmc_cell.toml` only in the cell, built from `studies/offset_attempts/sizes_NAME.toml` into `build/offset/NAME/gmc_cell`. `design/gmc_cell/sizes.toml` is back at the adopted sizes.

### Aggressor

`benches/aggressor.sp` places the cell in the unity feedback of `diff_loop`, with 1 pF per output, beside a chain of eight `sky130_fd_sc_hd__inv_4` cells from the kit's own library that toggles at 50 MHz (50 ps edges, 100 fF on the last stage). One supply feeds both rails through a 1 nH bond wire and 1 ohm of shared pad and trace, and the rails then split on the die through 0.5 ohm each. This is the usual case of a small mixed-signal die with one supply pad, where the analog and digital rails part only on the die. The digital rail has 20 pF of decoupling, which puts the die-package resonance near 1.1 GHz, and VDDA has none of its own. Ground returns are ideal, so only the shared supply couples the chain to the cell. From 0.4 to 0.6 us, after the chain has run for 0.3 us, the deck prints the peak deviation of the differential output, of the output common mode and of VDDA from their values before the chain starts. It runs at reltol 1e-5, because on tt samples 1 and 5 the default left the differential peak off by up to a factor of three.

Extracted netlist, worst of 30 samples per corner, from the signoff run of 2026-12-22 from 20:39 UTC in a clean clone of the commit "Aggressor bench" (`studies/aggressor_corners.py`, output `studies/aggressor_extracted.txt`):

| Figure | tt | ss | ss_cold | ff | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|
| differential disturbance, worst sample (uV) | 0.539 (#1) | 0.222 (#9) | 0.170 (#12) | 1.35 (#30) | 1.63 (#30) | 0.413 (#7) | 0.591 (#1) |
| bounce on VDDA, largest (mV) | 0.619 | 0.258 | 0.219 | 1.32 | 1.73 | 0.462 | 0.698 |
| common-mode disturbance, largest (uV) | 43.0 | 20.2 | 14.8 | 91.4 | 123 | 32.6 | 48.1 |

The project row `aggressor_disturbance` holds the differential disturbance at 2 uV on 30 samples at every corner. The limit is the design's own. The worst bounce (1.73 mV at ff_hot) times the worst 1 MHz PSRR of the run (63.1 dB at ss_cold) gives 1.2 uV, and we allow 1.6 times that, because the bounce is strongest near 1 GHz, where the worst sample rejects it by 60.5 dB, 2.6 dB under the worst 1 MHz figure, and 1.5 dB is kept for another draw. The worst sample reads 1.63 uV on the C-only extraction and 1.88 uV with wire resistance (under Wire resistance). The bounce grows with the speed of the inverters, so the fast corners are worst, and the common mode follows the poor common-mode supply rejection of the PSRR section.

Unlike the 1 MHz PSRR, the disturbance does not come from mismatch alone. The extracted cell without mismatch reads 0.51 uV at tt (`signoff sim signoff/gmc_cell.toml aggressor --corner tt --samples 0`, run on 2026-12-22 at 20:37 UTC), because the layout couples VDDA unequally to the two outputs, and at the bounce's harmonics this coupling sets the rejection to about 60 dB on every sample. `studies/aggressor_hand.py` reruns one sample with an AC source on the supply, finds the largest harmonic of the bounce in the window and multiplies the bounce peak by the rejection from VDDA to the differential output at that harmonic (output `studies/aggressor_hand.txt`).

| Sample | Bounce (mV) | Largest harmonic | Rejection there (dB) | Hand (uV) | Simulated (uV) | Simulated over hand |
|---|---|---|---|---|---|---|
| ff_hot #30 | 1.679 | 1000 MHz | 60.53 | 1.58 | 1.628 | 1.031 |
| tt #1 | 0.609 | 1000 MHz | 60.92 | 0.547 | 0.539 | 0.985 |

The rejection of the same samples at 1 MHz is 71.9 and 77.6 dB, so the sample's own 1 MHz PSRR would predict a disturbance 3.8 and 6.7 times too small. The row's limit takes the worst 1 MHz figure over every sample and corner, which lies close to the rejection near 1 GHz, but a cell with better 1 MHz PSRR would not be quieter here. `tests/test_aggressor_bench.py` runs the deck on a behavioural cell and a behavioural chain whose supply currents are known, and holds the bounce to the hand impedance of the shared network within 0.3 % at 50 and 250 MHz, each output peak to its share of the bounce, and a share 2 % either side of the 2 uV limit to its side. A missing or garbled cell and a kit without the standard cells void the run.

## Crossings

`studies/crossings.py --extracted` runs the loop, op and start-up benches on 30 mismatch samples at the crossings that the locked corners leave out (`studies/crossings.toml`): ff at 1.08 V and 85 °C with low R and C, sf and fs at 1.08 V and 85 °C, sf and fs at 1.08 V and -40 °C, ss at 85 °C and at -40 °C with low R and C, and ff at -40 °C and at 85 °C with high R and C. Each `signoff sim` of the study runs on two cores unless `-j` says otherwise, `--corners` picks some of the crossings and `--out` keeps a run folder for each bench and crossing. The output begins with a line naming the command, commit and start (a run folder given by `--out` is printed as FOLDER, since it lies outside the tree), and the present one is `studies/crossings_extracted.txt`, run on 2026-12-23 from 13:29 UTC at commit ab98b48 on the present sizes, with the CMFB loop mend and xrb at 43.8 um. Every row of these benches holds the design's own limits, which are tighter than the locked ones, at every crossing. The study does not run the swing bench, and the swing fails both `swing_low_supply` (0.55 Vppd) and the stretch row `swing` (0.8 Vppd) at ff, 1.08 V, 85 °C with low R and C. The run before it, from 10:07 UTC at commit a8e97e4 on trial 14 with the lengthened PMOS cascodes, missed the current at ss, 85 °C with low R and C (55.5 uA, under Current at the hot low-R crossing) and the CMFB gain margin at eight of the nine crossings (2.19 dB worst, ff, -40 °C, high R and C). A run at commit 602b811 from 13:12 UTC (`-j 4`), on the CMFB loop mend with xrb still at 41.51 um, held the gain margin at every crossing (7.03 dB worst) and still read 55.4 uA at that crossing.

| Figure | Worst of all crossings | Where | Design limit |
|---|---|---|---|
| dc_gain (dB) | 51.7 | ff, 1.08 V, 85 °C | at least 46 |
| unity_gain_frequency (MHz) | 12.0 | ff, 85 °C, high R and C | at least 11 |
| phase_margin (deg) | 69.3 | fs, 1.08 V, 85 °C | at least 55 |
| CMFB loop gain at DC (dB) | 64.2 | ss, 85 °C, low R and C | at least 40 |
| cmfb_phase_margin (deg) | 57.3 | ss, 85 °C, low R and C | at least 55 |
| CMFB gain margin (dB) | 6.45 | ff, 85 °C, high R and C | at least 6 |
| total_current (uA) | 52.0 | ss, 85 °C, low R and C | at most 54 |
| cm_error (mV) | 10.1 | sf, 1.08 V, -40 °C | at most 15 |
| start-up after 100 ns (us) | 4.2, settled in every sample | ff, 85 °C, high R and C | at most 20 |

### The gain at low supply

On trial 14 as the sizer wrote it, the gain at ff, 1.08 V, 85 °C was 45.1 dB without mismatch and 43.0 dB on the worst of 300 samples (`signoff sim signoff/gmc_cell.toml diff_loop --schematic --corner ff --at vdd=1.08 --at temp=85 --samples 300`), under the design's 46 dB. An .ac output-impedance deck at that point split the output resistance into 1.06 Mohm from the PMOS stack and 34.5 Mohm from the NMOS stack, so the PMOS side set the gain, not the NMOS cascode that the review suspected. The PMOS side is gm5 ro5 times the folding node's resistance, and the folding node sees 18.4 uS from the native input devices against 2.2 uS from the folding sources. The native devices' gds barely falls with more Vds (4.9 to 4.5 uS per finger from 0.15 to 0.40 V, set by DIBL), and their length is at its longest bin, so the lever is the intrinsic gain of the PMOS cascode.

| Attempt | Nominal (dB) | Worst of 300 (dB) |
|---|---|---|
| trial 14 as written | 45.1 | 43.0 |
| PMOS cascode bias raised (xmpc W 0.48 to 0.64 um) | 48.1 | 46.9 |
| PMOS cascodes at L 1.2 um | 50.1 | 48.0 |
| PMOS cascodes at L 1.5 um, W 41.95 um (adopted) | 52.0 | 49.8, extracted 49.5 |
| L 1.2 um with xmpc W 0.56 um | 51.7 | 50.3 |

The bias route tops out near 49 dB, because raising bpc takes Vsd from the folding sources, whose Vsd the bias branch holds independent of the supply; at xmpc W 0.8 um the folding sources reach the edge of saturation and every locked corner loses 1 to 2 dB. The adopted change keeps the bias and lengthens one device pair at the same gm/ID. It cost 76 um2 of area, 0.1 uA of current, 4 to 5 degrees of phase margin (68.8° worst extracted against 73.5°) and 0.3 MHz of worst UGF (12.8 against 13.1 MHz), and it raised the worst gain at the locked corners from 49.0 to 56.3 dB. At ff_hot the swing where the gain holds 40 dB reads 1.007 Vppd on the worst extracted sample; the low side, which the NMOS cascode bias sets, still limits it. The attempts ran in a separate clone on 2026-12-22 between 15:10 and 16:15 UTC (schematic, 300 samples at the crossing).

The sizer writes `design/gmc_cell/sizes.toml`, and a new `make size` run would overwrite the change; the file's header says so. The sizer's corners do not hold this crossing.

### Current at the hot low-R crossing

The core sets its current by the drop across xrb, which is the difference of the gate-source voltages of xmb1 and xmb2 at the same current. In strong inversion the current goes as 1/R², and in weak inversion it is nVt ln K / R. The models that signoff loads (the kit's combined library) give `res_high_po` a body sheet resistance of 325 Ω/sq, 48 less at low R and 45 more at high R, heads ±12.5 %, and 11 nm more poly width at ss. At ss and 85 °C they put xrb at 36.0, 42.2 and 48.1 kΩ for low, nominal and high R, 14.7 % under and 13.8 % over nominal. The library under `libs.tech/ngspice`, whose corner parameter `sky130_fd_pr__res_high_po__var_mult` of -5 and +5 moves body and ends together, gives 40.9, 48.3 and 55.8 kΩ at 85 °C, ±15.5 %.

The cell draws 44.2 uA at ss, 85 °C and nominal R without mismatch (schematic). From there the 1/R² relation predicts 60.8 uA at low R (+37.5 %) and the weak-inversion relation 51.9 uA (+17.3 %). The simulation reads 54.1 uA (+22.3 %), and 55.5 uA on the worst of 30 extracted samples. The core lies between the two limits: xmb2 runs at gm/ID 20 and xmb1 at 11.9 to 13.5, and the drop across xrb rises from 106 to 115 mV as the core current rises from 2.20 to 3.17 uA between high and low R. The current therefore goes as R^-1.27 here, and 1.4 % more R lowers it by 1.8 %, not 2.7 %. The crossing needs 2.8 % less current, and a redraw of 300 samples adds about 1 % more, so xrb must grow by some 3 %. The UGF falls by about 0.83 times the relative change of the current (schematic, 30 samples, xrb at 43.2 um: 4.8 % less current at the crossing, 4.0 % less UGF at ss). The worst locked UGF of 12.85 MHz leaves room for that.

We tried xrb at 42.9 and 43.8 um (3.3 and 5.4 % more R). Both mend the current at the crossing on 30 samples and keep the UGF over 11 MHz. Both lose the CMFB phase margin at ff, a locked row that we had not counted among those that follow the bias. Less current lowers the pole pair of X, nb and the outputs near 10 MHz, its peak lifts the loop gain near the crossing, and the crossing moves up to where the phase falls fast. The worst sample of 300 at ff crosses at 6.6 MHz with 36.2° of margin at 43.8 um, against 6.0 MHz and 51.5° at 41.51 um. At 42.9 um the crossing's current also misses on the schematic redraw by 0.05 uA. Neither change is adopted. A resistor change can hold every row only once the CMFB loop keeps its margin over a few per cent of bias current (then the CMFB gain margin in `signoff/pending`), and the crossing stayed a row of the crossings study until the CMFB loop mend, after which xrb at 43.8 um holds every row (below). A weaker resistor dependence would need xmb1 deeper in weak inversion, which moves the ratio of every device on `nbt` to it, or a larger K, which buys little because xmb1 sets the slope.

| Figure, extracted and worst of 30 unless named | xrb 41.51 um, before the CMFB loop mend | 42.9 um, before | 43.8 um, before | 43.8 um, after (adopted) |
|---|---|---|---|---|
| xrb at ss, 85 °C, low R (kΩ) | 36.02 | 37.20 | 37.96 | 37.96 |
| current at the crossing, by R^-1.27 from 55.52 uA (uA) | | 53.3 | 51.9 | 51.9 |
| current at the crossing (uA) | 55.52 (sample 10) | 53.66 (sample 15) | 52.24 (sample 24) | 51.98 (sample 17) |
| current at the crossing, schematic, worst of 300, seed 11 (uA) | 56.30 (sample 110035) | 54.05 (sample 110035) | 52.69 (sample 110035) | 52.68 (sample 110035) |
| current at the locked corners (uA) | 51.18 (ff_hot, sample 10) | not run | 48.18 (ff_hot, sample 24) | 47.94 (ff_hot, sample 17) |
| UGF at the locked corners (MHz) | 12.85 (ss, sample 4) | 12.44 (ss, sample 4), ss, ff, ff_hot only | 12.09 (ss, sample 16) | 12.66 (ss, sample 29) |
| UGF at ff, 85 °C, high R and C (MHz) | 12.19 (sample 4) | not run | 11.47 (sample 16) | 12.01 (sample 29) |
| CMFB phase margin at the locked corners (deg) | 60.27 (ff, sample 19) | 55.58 (ff, sample 22), ss, ff, ff_hot only | 48.50 (ff, sample 22), 3 samples under 55 | 57.47 (ff, sample 15) |
| CMFB phase margin at ff, worst of 300, seed 11 (deg) | 51.55, 2 samples under 55 | 32.17, 9 under 55 and 2 under 45 | 36.24, 25 under 55 and 4 under 45 | 56.14 (sample 110098), none under 55 |
| CMFB phase margin at ff, schematic, worst of 300, seed 11 (deg) | not recorded | not recorded | not recorded | 69.17 (sample 110207) |
| CMFB gain margin at the locked corners (dB) | 2.62 (ff, sample 17) | 2.47 (ff, sample 30) | 2.32 (ff, sample 22) | 6.82 (ff, sample 30) |
| CMFB gain margin at ff, worst of 300, seed 11, extracted and schematic (dB) | not recorded | not recorded | not recorded | 6.85 (sample 110196), 8.64 (sample 110254) |
| CMFB gain margin at the crossing (dB) | 6.37 | not run | 5.35 (sample 16) | 10.20 (sample 28) |

The runs are `signoff sim` and `studies/crossings.py --extracted` on 2026-12-23 between 09:09 and 10:23 UTC at commit a8e97e4, with xrb changed by hand in `design/gmc_cell/sizes.toml` for the two attempts. The sizes of 41.51 um ran `crossings.py --corners ss_hot_low_passives` at 09:13, `cmfb_loop` on 30 samples at 09:18 and on 300 at ff and ff_hot at 09:52, and `diff_loop` and `op` on 30 samples at the locked corners at 10:20, and the crossing's redraw ran at 10:21. At 43.8 um the crossing and ff, 85 °C, high R and C ran at 09:15, every bench but the aggressor on 30 samples at the locked corners from 09:32 to 09:51, `cmfb_loop` on 300 samples at 09:57 and the crossing's redraw at 10:22. At 42.9 um `op` at the crossing and `diff_loop` and `cmfb_loop` at ss, ff and ff_hot ran at 10:02, the crossing's redraw at 10:03 and `cmfb_loop` on 300 samples at ff at 10:04. The schematic sweep of xrb at 43.2 and 44.0 um (`op` at the crossing and `diff_loop` at ss) ran at 09:11. The extracted draws differ between layouts, because xrb's length moves the devices of the lowest band, so the locked CMFB figures compare draws. On the schematic, whose draw is the same, 43.8 um costs 0.1 dB of CMFB gain margin at ff and 0.35 dB at ff_hot.

After the CMFB loop mend we tried 43.8 um again, and we adopt it. We first asked the hand model whether the mended loop still follows the bias. On netlists rendered with xrb at 41.51, 42.9, 43.2, 43.5 and 43.8 um, `keigm hand` at ff_hot takes the current from 49.8 to 46.6 uA and the pole pair of X, nb and the outputs from 12.25 to 11.71 MHz, while its Q stays at 1.44 to 1.45, the CMFB phase margin at 73.8° and the gain margin between 9.4 and 9.9 dB (78.3° and 8.6 to 8.8 dB at tt). Before the mend the pair's peak came within 1 to 3 dB of unity, so a small shift of the pair moved the loop's crossing. With more than 6 dB of gain margin it no longer does. A shorter resistor therefore buys nothing for the loop, and we took 43.8 um, which leaves the crossing 2 uA under the design's 54 uA, where 42.9 um missed it by 0.05 uA on the schematic redraw.

Every row that the earlier attempt lost now holds. On 300 extracted samples at ff the CMFB loop keeps 56.14° and 6.85 dB (69.17° and 8.64 dB on the schematic), against 36.24° at 43.8 um before the mend. On 30 extracted samples at the seven locked corners every locked and project row holds. Elsewhere the resistor costs what the bias predicts. Against the mended cell at 41.51 um (run `d_ext_all`, under CMFB loop mend), the worst current at the locked corners falls by 6.2 % (51.12 to 47.94 uA), the worst UGF at ss by 3.6 % (13.13 to 12.66 MHz), the CMFB phase margin at ff from 58.67° to 57.47° and the CMFB gain margin from 7.50 dB (tt) to 6.82 dB (ff). The extracted draws differ, because xrb's length moves the devices of the lowest band and Magic numbers the extracted devices in layout order. The whole crossings study on the adopted sizes holds every row of its loop, op and start-up benches at every crossing, and it does not run the swing bench (under Crossings). The other rows of `ext_all`, which the mended cell also held, read `dc_gain` 56.62 dB (ss #22), `phase_margin` 68.44° (ff_hot #30), `psrr_vdd_diff` 64.08 dB (ss_cold #7), `psrr_matched` 90.91 dB (ss), `cmrr_low_frequency` and `cmrr_1mhz` 72.47 and 69.14 dB, `startup_time` 3.86 us with every sample settled, `offset_worst` 6.89 mV (ff_hot #16), `swing_margin` 1.031 Vppd, `swing_skew` 13.97 mV, `swing_low_supply` 0.664 Vppd, `aggressor_disturbance` 1.68 uV (ff_hot #20), `cm_error` 10.44 mV (ss_cold #20) and `input_noise` 23.46 nV/rtHz (ss).

Two stretch rows miss in `ext_all`, as on the mended cell. `swing` reads 0.725 Vppd at ss against 0.8 (0.693 before). `offset_sigma` reads 2.69 to 2.74 mV against 2 mV, where the mended cell read 2.25 to 2.29 mV, and a second draw (`--seed 11`) reads 2.73 to 2.77 mV. The resistor does not cause it. The two extracted netlists hold the same devices of the same sizes in another order, and on the schematic, whose draw stays the same, the sigma is 2.145 mV against 2.144 before and the worst offset 5.5524 against 5.5535 mV. On 300 extracted samples at tt (seed 11) the two layouts read 2.116 mV (41.51 um) and 2.113 mV (43.8 um), and three 30-sample draws of 41.51 um read 1.85 to 2.29 mV. The cell's offset sigma lies near 2.1 mV, so a draw of 30 meets or misses the stretch row by chance.

| Run | Command | Commit | Start (UTC) |
|---|---|---|---|
| hand sweep | `keigm hand` at tt and ff_hot on netlists rendered outside the tree with xrb at 41.51 to 43.8 um | 7bacbd5 | 12:43 |
| `cross` | `studies/crossings.py --extracted --corners ss_hot_low_passives -j 3` | c9abd45 | 12:45 |
| `ext_cmfb300`, `sch_cmfb300` | `signoff sim signoff/gmc_cell.toml cmfb_loop --corner ff --samples 300 --seed 11 -j 3`, without and with `--schematic` | c9abd45 | 12:46, 12:47 |
| `ext_diff_ss` | `signoff sim signoff/gmc_cell.toml diff_loop --corner ss --samples 30 -j 3` | c9abd45 | 12:49 |
| `ext_all` | `signoff sim signoff/gmc_cell.toml diff_loop cmfb_loop op startup psrr offset cmrr noise swing aggressor --samples 30 -j 3` | c9abd45 | 12:49 |
| `sch_offset`, `ext_offset_s11` | `signoff sim signoff/gmc_cell.toml offset --samples 30 -j 3`, with `--schematic` and with `--seed 11` | 1590870 | 13:07 |
| `ext4151_offset_s0`, `_s1`, `_s11`, `ext4151_offset300` | `signoff sim signoff/gmc_cell.toml offset --samples 30 -j 3` with no seed, `--seed 1` and `--seed 11`, and `--corner tt --samples 300 --seed 11`, with xrb set back to 41.51 um in the working tree | 1590870 | 13:08 to 13:10 |
| `ext438_offset300` | `signoff sim signoff/gmc_cell.toml offset --corner tt --samples 300 --seed 11 -j 3` | 1590870 | 13:10 |
| crossings | `studies/crossings.py --extracted -j 3`, output `studies/crossings_extracted.txt` | ab98b48 | 13:29 |
| `sch_op300` | `signoff sim studies/crossings.toml op --corner ss_hot_low_passives --schematic --samples 300 --seed 11 -j 3` | ab98b48 | 13:38 |

Every run is of 2026-12-23. A name in code type is the run's `--out` folder, which is not committed. The layout fixture, the sizes hunks of the fault patches and the views were regenerated on the new sizes, and `make test` passed (1009 tests, from 13:11 UTC at commit ab98b48, and again from 13:39 UTC at commit c330d85 with the note and the crossings output).

## Planted faults

| Fault | Patch | Row it must fail | Figure without and with the fault |
|---|---|---|---|
| CMFB compensation removed | `tests/faults/cmfb_compensation_removed.patch` | `cmfb_phase_margin` (locked, 45°) | 60.2° worst; -35.1 to -30.0° over every sample with the fault |
| PMOS cascode xm5 cut to 0.35 um | `tests/faults/cascode_short.patch` | `dc_gain_margin` (project, 46 dB) | 56.3 dB worst; 34.7 dB worst with the fault (ss sample 8), 90 of 210 samples under 46 dB |
| input device xm1 at half W, every finger | `tests/faults/half_input_width.patch` | `psrr_matched` (project, 80 dB without mismatch) | 96.3 dB at the worst corner (tt); 54.3 to 61.3 dB with the fault, under 80 dB at all seven corners |
| the same patch, second entry | `tests/faults/half_input_width.patch` | `offset_worst` (project, 8 mV) | 4.20 mV worst; 21.6 to 43.1 mV on every sample with the fault |
| NMOS cascode xm7 at half W | `tests/faults/nmos_cascode_half_width.patch` | `swing_skew` (project, 25 mV) | 10.2 mV worst (sf sample 25); 56.8 mV worst with the fault (ff_hot sample 21), and 35.0 to 56.8 mV on every sample at ff_hot |
| nfet and pfet tables swapped in the lookup | `tests/faults/tables_swapped.patch` | `keigm size ... --trials 0 --check dc_gain` prints that the seed cannot be drawn, since no MiM gives a CMFB loop without an unstable pole at ff_hot | the seed's gain at tt is 58.06 dB clean; before the seed drew its MiM from the hand CMFB loop, the fault gave 41.32 dB against the sizer's target of 50 dB (doc/sizing.md, Check and the table-swap fault) |

The faulty figures are from the faults check of the signoff run, on the extracted netlist, and the last from the check's own output (`doc/sizing.md`). The figures of the two rows added on 2026-12-23 (`swing_skew`, `psrr_matched`) come from `signoff sim` runs of that day at commit 44707f0, clean and with each patch applied in a clone, named below. The PMOS stack sets the output resistance, so cutting the PMOS cascode costs 21.5 dB at ss. The swapped tables still leave the seed over the locked 40 dB, so that fault points at the sizer's target, the locked limit plus its design margin.

### Decisive catches for the two narrow faults

The xm7 and half-W faults first pointed at `swing_margin` and `psrr_margin`, rows on the spread of 30 mismatch samples. Each fault moved its figure by less than the spread, so only the worst sample failed (4 of 150 samples under 0.92 Vppd, and 1.9 dB under 55 dB), and a redraw could have passed either fault. We gave each fault a figure that it moves far past its row on every sample, and left the design as it was.

A symmetric cell's outputs reach their low sides at opposite signs of vod, so the 40 dB range of the swing bench is centred on a zero differential output. One output stack short of headroom moves one edge alone. `keigm/checks/swing.py` now also prints `swing_skew_mv`, the distance of the middle of the 40 dB range from vod = 0, and the project row `swing_skew` holds it to 25 mV on 30 samples at tt, ss, ff_hot, sf and fs. At ff the gain falls slowly past 0.6 V, so mismatch moves its 40 dB edges far (113 mV on 300 clean schematic samples), and at ss_cold it reads 31 mV on 300. Both corners are left out of the row.

With no mismatch the supply reaches both outputs alike, so the nominal cell's differential PSRR shows only the layout's own asymmetry. The project row `psrr_matched` holds it to 80 dB at all seven corners, with no samples.

| Figure | Clean | With the fault | Run |
|---|---|---|---|
| `swing_skew_mv`, 300 schematic samples (seed 11) | 16.4 mV worst (sf); 13.7 mV at ff_hot | 33.0 to 65.3 mV on all 300 samples at ff_hot; 18.3 to 49.9 mV at tt | `signoff sim signoff/gmc_cell.toml swing --schematic --samples 300 --seed 11`, 08:42 to 09:01 UTC |
| `swing_skew_mv`, 30 extracted samples | 10.2 mV worst (sf sample 25) | 56.8 mV worst; 35.0 to 56.8 mV on all 30 samples at ff_hot | `signoff sim signoff/gmc_cell.toml swing --samples 30`, 09:03 and 09:08 UTC |
| `swing_vppd` at ff_hot and tt, 300 schematic samples (seed 11) | 0.981 V worst | 0.882 V worst, 47 of 600 samples under 0.92 V | the first run |
| `vdd_diff_db` without mismatch, extracted | 96.3 to 98.8 dB | 54.3 to 61.3 dB | `signoff sim signoff/gmc_cell.toml psrr --samples 0`, 08:42 and 08:47 UTC |

A nominal row has no redraw, since it has no samples. The half-W fault also stays caught by `offset_worst` (its second entry), and `psrr_margin` stays as the design's own PSRR margin.

### The half-W fault and the PSRR margin

Half W on xm1 alone makes the pair unequal. The loop holds both devices at the same current, so xm1 runs at twice the current density of xm2, with about 11 % less gm and 33 mV more Vgs, which is the fault's offset. A ripple of the tail current then splits by the gm ratio, and about 6 % of it reaches the output as a differential signal. The worst sample falls from 63.1 to 53.1 dB (64.6 to 52.5 dB on trial 14 before the cascode change). The hand estimate made before the run gave 38 dB at ss, from the output common-mode ripple times the gm imbalance of the pair. It did not hold: the tail source, not the supply, sets the pair's common-mode current, so the ripple that the pair converts is the small one at the tail node and not the output common mode. The estimate is wrong by some 15 dB, and it is kept here as it was made.

The project row `psrr_margin` holds the worst VDDA-to-differential sample at 55 dB on 30 samples at every corner. The fault now points at `psrr_matched` (above), and the paragraph below records why. The design's own margin is this: the clean cell holds 63.1 dB on the 30 gated samples and 60.5 dB on 300 extracted samples at ss_cold (sample 118 of the run named above; 58.6 dB on trial 14 before the cascode change), so 55 dB lies 5.5 dB under the clean cell's tail on a tenfold draw, and 1.9 dB over the faulty worst sample. The margin to the fault is small on both sides; a redraw of the faulty cell could put its worst sample over 55 dB.

## Start-up

`benches/startup.sp` ramps the supply from 0 V in 100 ns and in 10 us with the cell in unity feedback. From twenty microseconds after the ramp to the end of the run 5 us later, it checks that the supply current stays within 5 % of the operating point and the output common mode within 15 mV of VCM (`settled`), and it prints how long the cell took to get there (`settle_us`). A cell that settles late reads more than 20 us and fails `startup_time` as well, and a transient that stops early prints no verdict. A cell whose operating-point current is under 1 uA counts as dead. The deck uses gear integration, because the trapezoidal method left the current ringing by a few per cent after the fast ramp. `tests/test_startup_bench.py` holds the deck to behavioural cells with hand figures: an RC cell, each limit from both sides, a latch that stays off, a dead cell, a cell just under and just over 1 uA, a cell that leaves the band after the check and two cells that make ngspice fail.

## Layout

`keigm layout build/gmc_cell` writes `gmc_cell.tcl` and runs Magic twice. The first run places every device from Magic's own generators in a scratch folder, and the terminal positions are read back from the cells Magic wrote. The second run places, routes and labels the cell and writes `gmc_cell.mag` and the GDS. It then runs signoff's DRC, LVS and extraction and `keigm verify` on the extraction, and exits with their status; `make all` stops after the GDS (`--draw-only`). The steps live in `keigm/layout/`: the band and row description in `floorplan.py`, then `placer.py`, `rings.py`, `stubs.py`, `router.py` and `drawing.py`. The split moved code only, and `tests/test_layout.py` holds the Tcl of the adopted sizes to a copy written before it (`tests/cases/gmc_cell_layout.tcl`, by `tests/cases/make_layout_fixture.py`).

- Four bands from the bottom hold the bias resistor, the sinks, the degeneration resistors and the CMFB sinks, then the input-pair quad with the CMFB pairs, the tail and the core's xmb2, then the NMOS cascodes, CMFB tails and NMOS bias under the PMOS bias and CMFB loads, and last the folding sources under the PMOS cascodes, the cascode bias and the capacitors. Each band is a row on its lower rail, a routing channel and a row hung from its upper rail.
- Drain and source stubs step a full stub pitch away from the gate contact, and a finger moves away from its neighbour where their stubs would meet, so any legal length builds (the planted fault draws xm5 at 0.35 um). A run of fingers that share a ring gets one row of ring contacts.
- The two MiM capacitors hang from the top VDDA rail beside the PMOS cascodes. Tracks and neighbours keep 1.2 um from a capacitor's bottom plate (capm.2b, capm.11).
- The input pair is two rows, D A B B A D over D B A A B D, with dummy fingers whose every terminal is on VSSA. The CMFB pairs alternate and the other matched pairs are interdigitated.
- Every NMOS, the native devices included, and the resistors sit in one deep n-well. Its p-well taps go to VSSA and its n-well ring to VDDA. A p+ substrate ring tied to VSSA surrounds the cell.
- Every finger of the input quad, the dummies included, has its own contacted p-tap ring from Magic's generator, tied to VSSA through the row rails. Two such ring sides lie between the quad and each neighbour: the CMFB pair xca1 3.7 um to its right, the tail 3.5 um, the degeneration resistor xrda 2.9 um below and the NMOS cascode row 2.8 um above (diffusion or poly to the quad's diffusion). We give the quad no ring of its own. The per-finger rings tap the p-well more densely than one ring around the group would, every finger sees the same surroundings, the coupling through the shared p-well reaches both halves of the common-centroid quad alike, and a group ring would have to enclose the routing channel between the quad's two rows. If the inputs need to be quieter, the quad's rings should get their own strap to the VSSA pin instead of sharing the rail that returns the CMFB sinks' current.
- `keigm/checks/guard_ring.py` (KLayout Python, `make guard-ring`) passes only when a closed loop of tap, p+ implant, contacts and local interconnect, outside every n-well, surrounds every diffusion, poly and MiM plate of the cell, with every ring contact tied to the VSSA label and no gap between contacts over 1 um. On the built cell it reads a loop of 1412 contacts, 108.58 x 132.69 um, around 95 device shapes, with its largest gap 0.30 um at the corners (run of 2026-12-22 at 17:15 UTC on the present sizes). The fault `guard_ring_deleted` takes the ring out of the generator, and the check then finds no substrate tap.
- The NMOS cascode bias diode xmnc (0.56 / 16 um) matches nothing, so the floorplan puts it at the end of whichever of its two candidate rows is narrower (`EITHER` in `keigm/layout/floorplan.py`); with trial 14's sizes it lands in the row of the NMOS cascodes.

The cell is 111.89 x 133.44 um (14,930 um2) since the CMFB loop mend, under the 15,000 um2 stretch row; it was 109.18 x 133.80 um (14,622 um2) before, and the longer PMOS cascodes took 76 um2. `keigm size` estimated 14,747 um2 from the floorplan rows before the layout was drawn. DRC is clean on both decks and LVS matches in the signoff run (91 devices and 9 ports).

### Wire resistance

The sign-off extracts capacitance only. With `parasitics = "rc"` on the cell the extraction holds 17,575 wire resistors (13,546 on VSSA and 3,564 on VDDA, mostly in the rings and rails) against 298 capacitors of the C-only netlist. ngspice's default sparse solver spends most of each run factoring that matrix and needs 545 iterations of gmin stepping at the operating point. With `[spice] options = "klu"` a `diff_loop` sample takes 12 s against 49 s, with the same figures to the last printed digit, but a sample of every bench still takes about 5.5 CPU-minutes (psrr 2 minutes, the swing ramp 10 minutes) against about 20 s with C only. Every row on 30 samples at seven corners would take some 2.5 hours on eight cores, past CI's hour, so `report.json` shows pex with C only and the item stays in `signoff/pending` (keigm:rc_every_row). ngspice 45 runs no `.noise` under KLU, so the noise bench ran with the default solver.

We ran every row with RC on samples 1 to 5 of each corner instead, in a scratch clone with `parasitics = "rc"` and KLU, and set them beside the same samples of the C-only signoff run of 20:39 UTC (`studies/rc_every_row.py`, output `studies/rc_every_row.txt`). The swing bench ran with RC without mismatch only, so its two sampled project rows have no RC figure.

| Row | Limit | C, worst of samples 1 to 5 | RC, same samples | RC - C |
|---|---|---|---|---|
| dc_gain, dc_gain_margin | 40 dB, 46 dB | 56.57 (ss #3) | 56.50 | -0.07 |
| unity_gain_frequency, ugf_margin | 10 MHz, 11 MHz | 12.85 (ss #4) | 12.77 | -0.08 |
| phase_margin | 55 deg | 69.09 (ff_hot #3) | 69.24 | +0.15 |
| cmfb_phase_margin, cmfb_phase_margin_design | 45 deg, 55 deg | 62.54 (ff #5) | 62.46 | -0.07 |
| cmfb_loop_gain | 40 dB | 75.93 (ss #1) | 75.70 | -0.24 |
| psrr_vdd_diff, psrr_margin | 40 dB, 55 dB | 68.65 (ss_cold #2) | 68.66 | +0.01 |
| psrr_methods_agree | 3 dB | 0.142 (ss_cold #3) | 0.135 | -0.006 |
| total_current, current_margin | 60 uA, 54 uA | 50.11 (ff_hot #1) | 50.13 | +0.02 |
| startup_settled, startup_time | 1, 20 us | 1, 3.753 us | 1, 3.758 us | +0.005 us |
| cmrr_low_frequency, cmrr_1mhz | 60 dB | 75.81, 76.93 | 75.86, 76.98 | +0.05 |
| offset_worst | 8 mV | 3.809 (ff_hot #1) | 3.816 | +0.007 |
| aggressor_disturbance | 2 uV | 1.603 uV (ff_hot #1) | 1.877 uV | +0.274 uV |
| input_noise (stretch, nominal) | 30 nV/rtHz | 22.85 (ss) | 23.09 | +0.24 |
| offset_sigma (stretch, sigma of 5) | 2 mV | 1.620 (ff_hot) | 1.625 | +0.005 |
| cm_error (stretch) | 15 mV | 6.876 (ss_cold #2) | 6.879 | +0.003 |
| swing (stretch, nominal) | 0.8 Vppd | 0.6914 (ss) | 0.6881 | -0.003 |

Wire resistance moves no row by more than a quarter of its unit, and none by a share of its margin that matters, except the aggressor row. There the differential disturbance rises by 8 to 20 % on every sample (most at ff_hot), while the bounce on VDDA falls by 1 to 3 %. The worst C-only sample, ff_hot #30, reads 1.884 uV with RC against 1.628 uV, so the row keeps about 6 % of margin with RC against 19 % without. `studies/rc_wires.py` reruns ff_hot #1 with the wire resistors of one group of nets shorted to 1 mohm (run on 2026-12-22 from 22:27 UTC, output `studies/rc_wires.txt`):

| Wire resistors shorted | Resistors | Bounce (mV) | Differential (uV) | Common mode (uV) |
|---|---|---|---|---|
| none | 0 | 1.647 | 1.877 | 117.9 |
| VDDA | 3564 | 1.68 | 1.632 | 120.6 |
| VSSA | 13546 | 1.647 | 1.872 | 117.9 |
| VDDA and VSSA | 17110 | 1.68 | 1.628 | 120.5 |
| signals | 465 | 1.647 | 1.847 | 117.7 |

The VDDA wiring does it. With its resistors shorted the disturbance returns to within 2 % of the C-only figure, while the far larger VSSA network changes nothing and the signal nets take off 1.6 %. We read this as the bounce reaching the two halves of the cell unequally through the VDDA rails, but we have not traced it to one segment of them. The RC figures of `diff_loop` on all 30 samples (`studies/rc_diff_loop.txt`, run of 17:14 UTC with the default solver) agree with the table above: at most 0.2 MHz of UGF and 0.1 dB of gain lost.

## Views

`keigm views build/gmc_cell` writes the views of the built cell into `build/gmc_cell/views/`, and signoff holds the committed copies under `views/` to them (`[[rebuilt]]`). CI builds them with `make views` before the sign-off.

| View | File | Made by | Checked by |
|---|---|---|---|
| xschem symbol | `views/gmc_cell.sym` | `keigm/views/symbol.py` from the `.subckt` line of the netlist | xschem's batch netlist of the testbench, whose instance line must carry the testbench's nets in the port order of the netlist (`tests/test_views_symbol.py` fails a symbol with a pin missing or two pins exchanged) |
| testbench | `views/gmc_cell_tb.sch` | `keigm/views/symbol.py` | the cell in the unity feedback of `diff_loop` with 1 pF per output, run at tt by the test (output common mode 0.50004 V) |
| abstract | `views/gmc_cell.lef` | Magic's `lef write` on a copy of the layout, with each port's class and use set | signoff's `lef` check (size 111.89 x 133.47 um, 9 pins, no metal outside a PIN or OBS) |
| Verilog-A model | `views/gmc_cell.va`, parameters in `views/gmc_cell_params.spice` | the model by hand, its parameters measured on the schematic netlist at tt, ss_cold and ff_hot by `keigm/views/model.py` | `keigm/checks/model_match.py` in `make views`, and the fault `model_gm_doubled` |
| datasheet | `views/gmc_cell_datasheet.md` and its plots | `keigm/views/datasheet.py` from a signoff run | the worst value and status of every row against signoff's own table of the run |

The model holds the differential transconductance with a tanh limit, the output resistance and capacitance, one non-dominant pole, the CMFB loop as a transconductance with one pole, the offset as a parameter and the supply current. Its parameters are measured with four small decks per corner (short-circuit transconductance, output admittance, the `cmfb_loop` bench fitted by two poles, and the `op` bench), never typed in. Against the transistor netlist on the `diff_loop` and `op` benches (`make views`, which runs `keigm views build/gmc_cell --no-datasheet`, on 2026-12-23 at 13:11 UTC at commit 1590870, xrb at 43.8 um):

| Corner | DC gain, transistors / model (dB) | UGF (MHz) | Phase margin (deg) | Output common mode (mV) | Supply current (uA) |
|---|---|---|---|---|---|
| tt | 61.707 / 61.707 | 17.201 / 16.971 (-1.3 %) | 78.17 / 78.12 | 499.99 / 500.00 | 36.288 / 36.29 |
| ss_cold | 61.150 / 61.150 | 15.349 / 15.237 (-0.7 %) | 80.71 / 80.61 | 499.99 / 499.99 | 27.543 / 27.54 |
| ff_hot | 61.428 / 61.429 | 19.424 / 19.014 (-2.1 %) | 75.66 / 75.72 | 500.00 / 500.00 | 46.711 / 46.71 |

The limits are 1 dB, 10 %, 5 degrees, 10 mV and 5 %. The UGF is the tightest, at 2 % against 10 %, because the model leaves out the doublet of the transconductance. The common mode and the current agree almost by construction, since both parameters come from the same `op` bench, so those two figures catch a wrong corner or a unit slip rather than a weak model. The gain, UGF and phase margin come from separate open-loop decks and are the real test. With the transconductance doubled in the model the check reads 6.02 dB more gain, 87.5 % more UGF and 9.9 degrees less margin at tt and fails (`tests/test_model_match.py` and the fault). The model describes the schematic; the extracted cell has some 1.7 MHz less UGF and 7 degrees less phase margin at tt. What the model leaves out is listed in `views/gmc_cell_model_notes.md` and repeated in the datasheet.

## CI time

Before the cuts, the signoff run of 2026-12-23 from 02:43 UTC at commit 4f3f423 took 24 min 15 s on eight cores (spec 869 s, faults 586 s), and CI on a clean clone of bd8761d took 26 min 41 s. We cut the time without dropping a row, a corner, a sample or a fault.

- The aggressor transient runs 160 ns with the inverter chain from 20 ns and the window 60 to 160 ns, against 0.6 us and a window of 0.4 to 0.6 us. On the worst samples of the run of 02:43 UTC the peaks move by at most 1.3 % of the differential and 4.3 % of the common-mode figure, at 0.29 of the CPU (`studies/bench_floors.txt`, commit 9e7394d).
- The psrr transient keeps its 4 us of settling and then records two periods at 10 ns, against eight at 5 ns. The FFT figure moves by at most 0.025 dB, at 0.44 of the CPU (same study).
- The start-up step and the swing ramp were measured and not cut. A faster swing ramp saves no CPU, and a 40 ns start-up step would save 31 % of that bench's CPU with the settling time 0.03 us off. We did not take it.
- Two faults point at rows that judge them without mismatch or on fewer corners (under Decisive catches for the two narrow faults). The half-W input fault now runs `psrr_matched` on 7 runs (11 s) instead of `psrr_margin` on 210.

The CI run named at the top took 16 min 22 s in all. Of that, setup, 1040 tests (7 min 0 s), the build, the guard ring, the views and the model check, the reduced characterisation (38 s) and the hand model took 506 s, and `signoff run` 476 s (spec 314 s, faults 162 s). `studies/ci_time.py` tables the ngspice time per bench and per fault from the run's folder. The runs are timed from the writing of each deck to the last write of its log, so a run's time holds its wait for a core.

| Bench | Runs | ngspice (s) | Per run (s) | Largest run (s) |
|---|---|---|---|---|
| aggressor | 210 | 1100 | 5.24 | 7.5 |
| startup | 420 | 422 | 1.01 | 1.2 |
| psrr | 217 | 213 | 0.98 | 1.6 |
| swing | 217 | 159 | 0.73 | 1.0 |
| cmfb_loop | 210 | 135 | 0.64 | 0.9 |
| diff_loop | 210 | 91 | 0.43 | 0.8 |
| cmrr | 210 | 78 | 0.37 | 0.6 |
| op | 210 | 66 | 0.31 | 0.5 |
| offset | 210 | 65 | 0.31 | 0.5 |
| noise | 7 | 2 | 0.29 | 0.4 |
| all | 2121 | 2332 | | |

| Fault | Check or command (s) | Bench of the check: runs, ngspice (s) |
|---|---|---|
| cmfb_compensation_removed | 147 | cmfb_loop 210, 280 |
| nmos_cascode_half_width | 137 | swing 150, 113 |
| cascode_short | 104 | diff_loop 210, 193 |
| half_input_width_offset | 77 | offset 210, 140 |
| tables_swapped | 55 | the sizer's seed |
| half_input_width | 11 | psrr 7, 13 |
| model_gm_doubled | 3 | the model check |
| guard_ring_deleted | 0 | the guard-ring check |

The sign-off now takes a third of its time before (476 against 1455 s), and CI 61 % of it. The aggressor bench still holds almost half of the ngspice time. On a machine of two cores the same ngspice seconds would give a spec check of some 20 minutes and faults of some 6, and CI some 35 minutes, an estimate that was not run.

## Project files

- No committed note, view or study names a machine path. The datasheet names its run by command, commit and time, and `tests/test_machine_paths.py` fails on a `/tmp`, `/var/tmp`, `/work` or home folder in any file that git lists under `doc/`, `views/` or `studies/` (commits d9c7e4d and e53f263, 2026-12-23). `studies/crossings.py` prints its `--out` folder as FOLDER.
- `keigm/layout/estimate.py` and `keigm/layout/floorplan.py` imported each other. The footprint pitches and the along and across helpers that both need now live in `keigm/layout/pitches.py`, which both read, and `farm-studio look` shows no circle since (commit c9b4dfb, 2026-12-23).
- `keigm size` writes sizes rounded to the nanometre, and `design/gmc_cell/sizes.toml` was rewritten through its writer with the hand change of m5 and m6 kept and stated in the header (commit 4b161a1, 2026-12-23). The later hand changes (the CMFB loop mend and xrb) are stated there in the same way.

## Hand figures

Operating point from `studies/operating_point.py tt` and `ss_cold` on the schematic without mismatch (output in `studies/operating_point.txt`, run on 2026-12-22 on the present sizes).

- Each input device carries 9.53 uA in four fingers at gm/ID 22.0, so gm1 is 210 uS at tt.
- The folding sources sit at Vsd 0.294 V against Vdsat 0.213 V at tt, and at 0.219 V against 0.147 V at ss_cold.
- The PMOS cascodes sit at Vsd 0.406 V against Vdsat 0.081 V at tt.
- The sinks sit at Vds 0.221 V against Vdsat 0.134 V at tt, and at 0.167 V against 0.094 V at ss_cold.
- The core carries 2.28 uA in each branch at tt and 1.73 uA at ss_cold.
- The CMFB sink xsb keeps 0.110 V of Vds - Vdsat at ss_cold and the load xla 0.121 V, over the 0.1 V asked of every CMFB device (0.102 V on xsb by hand since the CMFB loop mend).

The output stacks hold less than the CMFB devices: 0.072 V on the folding sources and 0.073 V on the sinks at ss_cold. No rule of the review holds them to 0.1 V; the swing bench measures what they leave.

The hand model (`keigm hand`, described in `doc/char.md`) reaches the same operating point from the device tables. It gives the nominal gain within 0.21 dB, the UGF within 2.3 % and the current within 0.3 % at tt, ss_cold and ff_hot (`studies/hand_vs_ngspice.txt`, run on 2026-12-22 on the present sizes). Its phase margin reads 0.5 to 3.6 degrees low, with the folding pole at 71 to 78 MHz by hand since the PMOS cascodes were lengthened (174 MHz before at tt). Since the CMFB loop mend it finds every CMFB device at 0.102 V or more of Vds - Vdsat at tt, ss_cold and ff_hot, and the cascode xna at 0.109 V at ff_hot, where it had 0.085 V before; the extracted cell's operating point agrees (under CMFB loop mend).

## Benches

| Bench | Figures | Method |
|---|---|---|
| `diff_loop` | `dc_gain_db`, `ugf_mhz`, `pm_deg` | unity-gain differential feedback, differential Tian probe (two AC runs) in the feedback wires |
| `cmfb_loop` | `dc_gain_db`, `ugf_mhz`, `pm_deg` | common-mode Tian probe between the outputs and CMSENSEP, CMSENSEN, differential loop closed |
| `op` | `total_ua`, `cm_error_mv` | operating point in unity feedback |
| `startup` | `settled`, `settle_us`, `op_ua` | supply ramp from 0 V in `{ramp}`, read 20 us after it |
| `psrr` | `diff_gain_db`, `vdd_diff_db`, `vdd_cm_db`, `vss_diff_db`, `vss_cm_db` by .ac; `vdd_diff_fft_db`, `method_delta_db` from the post script | .ac at 1 MHz in the `diff_loop` configuration, and a 10 mV, 1 MHz sine on VDDA read by a coherent DFT (`keigm/checks/psrr_fft.py`) |
| `offset` | `offset_mv`, `offset_abs_mv` | operating point in unity feedback; the differential input at which the cell balances |
| `cmrr` | `cmrr_1k_db`, `cmrr_1meg_db` | .ac in the `diff_loop` configuration, 1 V differential and then 1 V common mode in the feedback wires |
| `noise` | `input_nv` (1 MHz), `input_10k_nv` | `.noise` with the input source in one feedback wire |
| `swing` | `peak_gain_db`, `swing_vppd`, `swing_1db_vppd` from the post script | a slow ramp of the differential output in unity feedback, gain by central differences (`keigm/checks/swing.py`) |
| `aggressor` | `diff_peak_mv`, `cm_peak_mv`, `bounce_peak_mv` | a chain of `sky130_fd_sc_hd__inv_4` toggling at 50 MHz on a rail that shares a bond wire and pad with VDDA, peaks over 0.4 to 0.6 us |

Every deck and the mismatch budget start the CMFB folding nodes `ca` and `cb` at 0.8 V with `.nodeset`. Under signoff's settings one extracted sample at ff_hot otherwise solved to a second DC point with `ca` near -1 V and a dead CMFB loop; the nodeset is a starting point for the solver and forces no node.

`tests/test_benches.py` runs the loop and op decks on a behavioural cell (`tests/cases/gmc_macro.sp`) whose loop gains, poles, current and common-mode offset are known, and holds the printed figures to the hand values (0.1 dB, 2 % and 1°). `tests/test_psrr_fft.py` does the same for the psrr deck and its post script, and `tests/test_new_benches.py` and `tests/test_swing.py` for the offset, cmrr, noise and swing decks and the swing script, each with a case just past its project limit and missing or garbled input. A second behavioural cell (`tests/cases/gmc_macro_loaded.sp`) draws current at its inputs and sense pins and has a negative common-mode offset, so that the current half of each Tian probe and the `abs()` of the common-mode error count. Each of these one-line errors is applied to a copy of its deck by a patch under `tests/cases/bench_errors/`, and the hand-figure test fails on it: the probe's current injected in common mode in `diff_loop` (UGF 13.44 against 10.06 MHz on the loaded cell) and in differential mode in `cmfb_loop`, `abs()` dropped from the common-mode error, and the start-up dead-cell threshold at 25 uA. A cell whose loop never crosses unity gives no UGF or margin, and ngspice's error voids the run. The cmrr behavioural test caught the first cmrr deck, which drove 0.5 V of common mode and read 6.02 dB high.

`tests/test_startup_bench.py` adds the 1 uA dead-cell threshold from both sides and a cell that is in band at the check and leaves it 2 us later; the start-up deck now judges `settled` from the check to the end of the run, 5 us after it. A cell that leaves the band later than that is not seen.

The latest CI run, on a clean clone of commit 088ca48 with an empty HOME, took 16 min 22 s from 13:48 UTC on 2026-12-23 with SIGNOFF PASS (under CI time). Earlier, `.ci/run` on a clean clone of commit 51f41b3 ("Pending loses the 4 pF row"), with an empty HOME, ran on this machine on 2026-12-22 from 23:21 UTC in 42 min 1 s, while two sizing runs held about eight more workers: 830 tests passed, the guard-ring check, the views with the model comparison, the reduced characterisation, the hand model and the sign-off, whose verdict was SIGNOFF PASS with `lef` and `rebuilt` passed and 8 of 8 faults. Its spec check took 1613 s. The run of commit 5624c5b from 21:25 UTC took 40 min 1 s under a similar load, and the same run took 18 min 21 s before the aggressor bench and the views (from 18:04 UTC) on a machine shared less, 16 min 5 s before the guard-ring fault (from 16:53 UTC) and 10 min 5 s on trial 14 before the new benches.
