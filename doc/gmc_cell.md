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
| xm1, xm2 | native input pair (`nfet_03v3_nvt`) | 20 / 0.9 in 4 fingers |
| xmt | tail sink, 10 unit fingers of the core device | 10 / 1 |
| xm3, xm4 | PMOS folding sources, 15 unit fingers of the core PMOS | 60 / 1 |
| xm5, xm6 | PMOS cascodes | 40 / 1 in 10 fingers |
| xm7, xm8 | NMOS cascodes | 8 / 1 in 2 fingers |
| xm9, xm10 | NMOS sinks, driven by X | 5 / 2 in 5 fingers |
| xmb1, xmb2, xrb, xmp1, xmp2 | constant-gm core: LVT NMOS 1 : 4 with `res_high_po` of 46 um | |
| xmpn, xmnc, xmnp, xmpc | cascode gate bias, one diode branch each | |
| xms1 to xms3 | start-up: a weak PMOS pull-up that the core current overrides | |
| xca1, xca2, xcb1, xcb2 | CMFB native pairs, CMSENSEP and CMSENSEN against VCM | 4 / 0.9 |
| xrda, xrdb, xta1 to xtb2 | split tails of one core unit each, joined by `res_xhigh_po` of 28 um (about 160 kOhm) | |
| xla, xlb, xka, xkb | PMOS loads (6 units) and cascodes of the folded CMFB branch | |
| xna, xnb, xsa, xsb | NMOS cascode branch; X is the diode node of the xnb, xsb stack | |

Every current is a ratio of unit fingers of the two core devices. The folding source, the tail half, the CMFB load and the two CMFB tails of one side keep the ratio of the sink to its X diode (2.5 : 1), so the CMFB loop only corrects what the ratios do not, and the output common-mode error stays near 2 mV at every corner.

### Changes from the plan

- **Core device.** The plan asks for a native core device with lifted gates. A trial deck of 2026-12-21 (not kept) lifted the gate of a native beta multiplier with an LVT source follower. At sf, 27 °C and at ff, 85 °C, 1.08 V the native device conducted more than the core current at zero gate voltage, the gate node fell to 0 V and the core lost regulation. The first pass therefore uses an LVT core (the plan's open question allows it). Its gate node `nbt` also biases the tail and the CMFB tails directly. Whether gm of the native pair tracks 1/R well enough is a question for the hand model.
- **CMFB compensation.** The first netlist (uncommitted, 2026-12-21) had a 12 x 12 um MiM capacitor from X to each NMOS cascode source and a high-impedance X. `signoff sim signoff/gmc_cell.toml cmfb_loop --schematic` gave a CMFB phase margin of -8.9 to -10.8° at the six corners. X and the outputs were two integrators, and the capacitor's current into the cascode source opposes the sink current, which puts a right-half-plane zero at gm9/Cc. X is now the diode node of a cascoded NMOS stack (xnb over xsb), so the loop has one dominant pole at the outputs and needs no capacitor. The CMFB loop gain at DC is only 16 to 19 dB. The planted fault that removes the CMFB capacitor has nothing to remove and stays in `signoff/pending`.

## Figures

Schematic: `signoff sim signoff/gmc_cell.toml BENCH --schematic` for each bench. Extracted: `signoff run signoff/gmc_cell.toml` on the layout that `make all` builds. Both were run on 2026-12-21 at the commit "Compact four-band layout: deep n-well over every NMOS, substrate ring, input pair ABBA over BAAB with dummies", with 1 pF per output.

| Row | Netlist | tt | ss | ss_cold | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| dc_gain (dB) | schematic | 53.7 | 51.5 | 50.8 | 54.9 | 53.4 | 54.2 |
| | extracted | 53.7 | 51.5 | 50.8 | 54.9 | 53.4 | 54.2 |
| unity_gain_frequency (MHz) | schematic | 19.5 | 16.8 | 14.3 | 22.5 | 17.3 | 21.7 |
| | extracted | 17.8 | 15.5 | 13.1 | 20.6 | 15.8 | 19.9 |
| phase_margin (deg) | schematic | 83.0 | 82.8 | 85.2 | 83.5 | 83.3 | 82.4 |
| | extracted | 74.9 | 75.5 | 77.6 | 74.4 | 74.6 | 74.9 |
| cmfb_phase_margin (deg) | schematic | 90.3 | 91.0 | 91.2 | 89.6 | 88.9 | 91.6 |
| | extracted | 87.0 | 87.9 | 88.0 | 86.0 | 85.1 | 88.8 |
| total_current (uA) | both | 40.3 | 39.3 | 25.8 | 39.9 | 35.3 | 45.9 |
| cm_error (mV, stretch) | both | 1.02 | 1.22 | 2.13 | 1.01 | 0.39 | 1.69 |

Every binding row that has a bench is met after extraction. The PSRR rows have no bench yet and stand in `signoff/pending`. The current is PTAT, because the LVT core runs near weak inversion. A first look at the hot crossings with `signoff sim signoff/gmc_cell.toml op --schematic --corner C --at temp=85` gave 54.0 uA for fs (1.2 V) and 57.4 uA for ff (1.32 V), and 52.1 uA for ff at 1.08 V (`--at vdd=1.08`). The full crossing run is still pending.

## Layout

`keigm layout build/gmc_cell` writes `gmc_cell.tcl` and runs Magic twice. The first run places every device from Magic's own generators in a scratch folder, and the terminal positions are read back from the cells Magic wrote. The second run places, routes and labels the cell and writes `gmc_cell.mag` and the GDS. The cell is 82.1 x 74.6 um (6,132 um2 in the run above).

- Four bands from the bottom: resistors, then the input-pair quad with the tail, the CMFB pairs and the NMOS bias, then the sinks and CMFB sinks under the PMOS bias and CMFB loads, then the folding sources under the PMOS cascodes. Each band is a row on its lower rail, a routing channel and a row hung from its upper rail.
- Every net has met3 tracks in the channels (shared where spans do not overlap), met2 stubs from the lower rows, via stacks and met4 stubs from the upper rows, and met4 verticals between bands. VDDA and VSSA are wide met2 rails, and every port is labelled on metal in the top cell.
- The input pair is two rows, D A B B A D over D B A A B D, with dummy fingers whose every terminal is on VSSA. The CMFB pairs alternate (xca1 xcb2 xca2 xcb1), and the folding sources and other matched pairs are interdigitated ABBA.
- Every NMOS, the native devices included, and the resistors sit in one deep n-well. Its p-well taps go to VSSA and its n-well ring to VDDA. No rule fired against the native devices in deep n-well on either deck. Native diffusion must stay 0.825 um from n-well (hvi.5), so the layout keeps 1.0 um.
- A p+ substrate ring tied to VSSA surrounds the cell.

## Hand figures

Operating point from `studies/operating_point.py tt` and `ss_cold` (an ngspice `op` of the rendered netlist in unity feedback on the composed corner, output in `studies/operating_point.txt`, run of 2026-12-21). `keigm/handmodel.py` will take over these estimates.

- Each input device carries 8.8 uA in four fingers at gm/ID 19.8, so gm1 is 175 uS at tt. Into the 1 pF load alone, gm1/(2 pi C) would be 27.9 MHz. `diff_loop` gives 19.5 MHz on the schematic, so each output carries about 1.43 pF in all: the load, the drains of the cascodes, the CMSENSE gates and the input gates through the feedback.
- The sinks sit at Vds 0.231 V against Vdsat 0.098 V at tt, and at 0.178 V against 0.068 V at ss_cold.
- The folding sources sit at Vsd 0.198 V against Vdsat 0.100 V at tt, and at 0.138 V against 0.067 V at ss_cold. This is the tightest headroom in the cell.

## Benches

| Bench | Figures | Method |
|---|---|---|
| `diff_loop` | `dc_gain_db`, `ugf_mhz`, `pm_deg` | unity-gain differential feedback, differential Tian probe (two AC runs) in the feedback wires |
| `cmfb_loop` | `dc_gain_db`, `ugf_mhz`, `pm_deg` | common-mode Tian probe between the outputs and CMSENSEP, CMSENSEN, differential loop closed |
| `op` | `total_ua`, `cm_error_mv` | operating point in unity feedback |

`tests/test_benches.py` runs the three decks on a behavioural cell (`tests/cases/gmc_macro.sp`) whose loop gains, poles, current and common-mode offset are known, and holds the printed figures to the hand values (0.1 dB, 2% and 1°).
