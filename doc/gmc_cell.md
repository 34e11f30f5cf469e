# gmc_cell

`gmc_cell` is the transconductor of the Gm-C differential integrator of chapter 4 of the thesis "The floating-gate MOS transistor as non-volatile memory in analog circuits" (sections 4.2 to 4.6), rebuilt in SKY130 with ordinary gates. It is a folded cascode with a native NMOS input pair, a folded differential-difference CMFB amplifier and its own constant-gm bias. This note covers the first pass: hand sizes, a generated layout and the three benches `diff_loop`, `cmfb_loop` and `op`.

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

The netlist is rendered by `keigm netlist` from `keigm/topology/folded_cascode.spice.j2` and the hand sizes in `design/gmc_cell/sizes.toml`. Magic extracts every finger as a device of its own and the kit's models bin on the width of each instance, so a device of nf fingers is written as nf repeated instances (`xm3_1` to `xm3_16`). No instance carries `m=`.

| Devices | Role | Size (total W / L, um) |
|---|---|---|
| xm1, xm2 | native input pair (`nfet_03v3_nvt`) | 20 / 0.9 in 2 fingers |
| xmt | tail sink, 8 unit fingers of the core device | 8 / 1 |
| xm3, xm4 | PMOS folding sources, 16 unit fingers of the core PMOS | 64 / 1 |
| xm5, xm6 | PMOS cascodes | 48 / 1 |
| xm7, xm8 | NMOS cascodes | 8 / 1 |
| xm9, xm10 | NMOS sinks, driven by X | 4 / 2 in 4 fingers |
| xmb1, xmb2, xrb, xmp1, xmp2 | constant-gm core: LVT NMOS 1 : 4 with `res_high_po` of 50 um | |
| xmpn, xmnc, xmnp, xmpc | cascode gate bias, one diode branch each | |
| xms1 to xms3 | start-up: a weak PMOS pull-up that the core current overrides | |
| xca1, xca2, xcb1, xcb2 | CMFB native pairs, CMSENSEP and CMSENSEN against VCM | 4 / 0.9 |
| xrda, xrdb, xta1 to xtb2 | split tails joined by `res_xhigh_po` of 28 um (about 160 kOhm) | |
| xla, xlb, xka, xkb | PMOS loads and cascodes of the folded CMFB branch | |
| xna, xnb, xsa, xsb | NMOS cascode branch; X is the diode node of the xnb, xsb stack | |

Every current is a ratio of unit fingers of the two core devices. The folding source, the tail half, the CMFB load and the CMFB tails keep the same ratio as the sink and its X diode (2 : 1), so the CMFB loop only corrects what the ratios do not, and the output common-mode error stays under 3 mV at every corner.

### Changes from the plan

- **Core device.** The plan asks for a native core device with lifted gates. A trial deck of 2026-12-21 (not kept) lifted the gate of a native beta multiplier with an LVT source follower. At sf, 27 °C and at ff, 85 °C, 1.08 V the native device conducted more than the core current at zero gate voltage, the gate node fell to 0 V and the core lost regulation. The first pass therefore uses an LVT core (the plan's open question allows it). Its gate node `nbt` also biases the tail and the CMFB tails directly. Whether gm of the native pair tracks 1/R well enough is a question for the hand model.
- **CMFB compensation.** The first netlist (uncommitted, 2026-12-21) had a 12 x 12 um MiM capacitor from X to each NMOS cascode source and a high-impedance X. `signoff sim signoff/gmc_cell.toml cmfb_loop --schematic` gave a CMFB phase margin of -8.9 to -10.8° at the six corners. X and the outputs were two integrators, and the capacitor's current into the cascode source opposes the sink current, which puts a right-half-plane zero at gm9/Cc. X is now the diode node of a cascoded NMOS stack (xnb over xsb), so the loop has one dominant pole at the outputs and needs no capacitor. The CMFB loop gain at DC is only 16 to 19 dB. The planted fault that removes the CMFB capacitor has nothing to remove and stays in `signoff/pending`.

## Figures on the schematic

Run: `signoff sim signoff/gmc_cell.toml BENCH --schematic` for each bench, at commit "Longer NMOS cascode bias diode for more sink headroom", 2026-12-21, 1 pF per output.

| Row | tt | ss | ss_cold | ff | sf | fs |
|---|---|---|---|---|---|---|
| dc_gain (dB) | 51.3 | 49.2 | 48.1 | 52.4 | 50.9 | 51.8 |
| unity_gain_frequency (MHz) | 16.5 | 14.1 | 12.2 | 19.5 | 15.1 | 18.2 |
| phase_margin (deg) | 84.5 | 84.5 | 86.3 | 84.9 | 84.9 | 84.0 |
| cmfb_phase_margin (deg) | 93.1 | 93.5 | 94.2 | 93.0 | 92.4 | 93.9 |
| total_current (uA) | 39.9 | 39.0 | 25.3 | 39.4 | 34.8 | 45.7 |
| cm_error (mV, stretch) | 0.95 | 1.45 | 2.89 | 1.03 | 0.23 | 1.70 |

The figures after extraction are in `build/signoff/gmc_cell/report.json` of each CI run, and the rows that miss are in `signoff/pending`.

## Hand figures

Operating point from `studies/operating_point.py tt` and `ss_cold` (an ngspice `op` of the rendered netlist in unity feedback on the composed corner, output in `studies/operating_point.txt`, run of 2026-12-21). `keigm/handmodel.py` will take over these estimates.

- Each input device carries 6.4 uA at gm/ID 21, so gm1 is 135 uS at tt. Into the 1 pF load alone, gm1/(2 pi C) is 21.5 MHz. `diff_loop` gives 16.5 MHz, because the outputs also carry the cascode drains, the CMSENSE gates and the input gates through the feedback.
- The sinks sit at Vds 0.199 V against Vdsat 0.129 V at tt, and at 0.154 V against 0.088 V at ss_cold.
- The folding sources sit at Vsd 0.174 V against Vdsat 0.096 V at tt, and at 0.120 V against 0.065 V at ss_cold. This is the tightest headroom in the cell.

## Benches

| Bench | Figures | Method |
|---|---|---|
| `diff_loop` | `dc_gain_db`, `ugf_mhz`, `pm_deg` | unity-gain differential feedback, differential Tian probe (two AC runs) in the feedback wires |
| `cmfb_loop` | `dc_gain_db`, `ugf_mhz`, `pm_deg` | common-mode Tian probe between the outputs and CMSENSEP, CMSENSEN, differential loop closed |
| `op` | `total_ua`, `cm_error_mv` | operating point in unity feedback |

`tests/test_benches.py` runs the three decks on a behavioural cell (`tests/cases/gmc_macro.sp`) whose loop gains, poles, current and common-mode offset are known, and holds the printed figures to the hand values (0.1 dB, 2% and 1°).
