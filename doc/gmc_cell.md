# gmc_cell

`gmc_cell` is the transconductor of the Gm-C differential integrator of chapter 4 of the thesis "The floating-gate MOS transistor as non-volatile memory in analog circuits" (sections 4.2 to 4.6), rebuilt in SKY130 with ordinary gates. It is a folded cascode with a native NMOS input pair, a folded differential-difference CMFB amplifier and its own constant-gm bias. This note covers the second pass, which holds the locked rows on the worst of 30 mismatch samples at each of the seven locked corners after extraction.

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

The netlist is rendered by `keigm netlist` from `keigm/topology/folded_cascode.spice.j2` and the hand sizes in `design/gmc_cell/sizes.toml`. Magic extracts every finger as a device of its own, so a device of nf fingers is written as nf repeated instances (`xm3_1` to `xm3_6`). No instance carries `m=`.

| Devices | Role | Size (total W / L, um) |
|---|---|---|
| xm1, xm2 | native input pair (`nfet_03v3_nvt`) | 20 / 0.9 in 4 fingers |
| xmt | tail sink, on the core gate `nbt` | 72 / 6 in 4 fingers |
| xm3, xm4 | PMOS folding sources, on the core gate `bp` | 144 / 7 in 5 fingers |
| xm5, xm6 | PMOS cascodes | 16 / 1 in 4 fingers |
| xm7, xm8 | NMOS cascodes | 8 / 1 in 2 fingers |
| xm9, xm10 | NMOS sinks, driven by X | 5 / 2 in 5 fingers |
| xmb1, xmb2, xrb | constant-gm core, LVT NMOS 1 : 8 with `res_high_po` of 43 um | 8 / 6 and 64 / 6 in 4 fingers |
| xmp1, xmp2 | core PMOS mirror, xmp2 is the diode `bp` | 24 / 7 in 2 fingers each |
| xmpn, xmnc, xmnp, xmpc | cascode gate bias, one diode branch each | |
| xms1 to xms3 | start-up, a weak PMOS pull-up that the core current overrides | |
| xca1, xca2, xcb1, xcb2 | CMFB native pairs, CMSENSEP and CMSENSEN against VCM | 16 / 0.9 in 4 fingers |
| xrda, xrdb, xta1 to xtb2 | split tails on `nbt`, joined by `res_xhigh_po` of 20 um | tails 4 / 6 |
| xla, xlb, xka, xkb | PMOS loads on `bp` and cascodes of the folded CMFB branch | loads 36 / 7 in 2 fingers |
| xna, xnb, xsa, xsb | NMOS cascode branch, xsa is the diode `xd` and xsb mirrors it into X | sinks 4 / 4 in 2 fingers |
| xcca, xccb | CMFB compensation, `cap_mim_m3_1` from each output to `nb` | 12 x 12 |

Every NMOS on `nbt` shares the core's L of 6 um, and every PMOS on `bp` shares its L of 7 um, so the branch currents are ratios of the core current at every corner.

### Bias

The first pass used a core of 1 x 1 um and 4 x 1 um devices. The sigma of its total current over mismatch was near 13 % of the mean, because the total hangs on four small devices. The linear budget of `python -m keigm.mismatch` (a 1 mV gate step on every device, weighted by the catalogue's Avt over the square root of the gate area) puts almost all of the variance on the core: the diode `xmp2` that every PMOS branch mirrors, the NMOS diode `xmb1`, and the core mirror `xmp1`. The branch devices add less than 1 % of the variance, because a branch error moves one branch while a core error moves all of them.

The second pass therefore builds the core from long devices of large area and gives it a larger ratio. The NMOS pair is 8 / 4 against 64 / 4 (K = 8, 256 um2 for xmb2), which raises the voltage across `xrb` by ln 8 / ln 4. The PMOS mirror is 24 / 5 on each side, at gm/ID 11.5, so a threshold step moves the mirror ratio less than at gm/ID 14 of the first pass. The folding sources and the CMFB loads follow at L = 5 um to keep their ratio to the core exact. Their gate area grows, and so does the capacitance on the folding nodes, which the phase margin can afford (72° after extraction).

| Total-current sigma at tt | Source | Value |
|---|---|---|
| hand estimate | `python -m keigm.mismatch --corner tt` on the schematic | 2.47 % of 34.8 uA |
| simulated, schematic | `signoff sim signoff/gmc_cell.toml op --schematic --corner tt --samples 30` | 2.19 % |
| simulated, extracted | the signoff run named under Figures | 2.32 % |

The hand estimate lies within a factor of 1.13 of both simulations, inside the factor of 1.5 that the review asked for. It ignores the current-factor term of the kit's mismatch model, and it is linear, so it need not agree more closely. The remaining budget is 57 % `xmp2`, 25 % `xmb1` and 14 % `xmp1`. Halving it again would need twice the area in the PMOS core, and every PMOS branch would grow with it, or twice the core current.

The total current still rises with temperature, because the core works near weak inversion and holds gm rather than current. It is highest at ff_hot (1.32 V, 85 °C, low R), where the worst of 30 samples draws 47.7 uA against the design's own limit of 54 uA and the specification's 60.

### CMFB amplifier and its compensation

X is now a high-impedance node. The branch of xka, xna and xsa ends in the diode `xd`, and xsb mirrors it into X against the cascode xkb, so the CMFB amplifier is a folded-cascode stage with a single-ended output. Its DC loop gain is 83 to 94 dB after extraction, against 16 to 19 dB of the first pass with X as a diode.

The CMFB loop then has two high-impedance nodes, X and the outputs, and needs compensation. We compared three returns of the capacitor in a trial on the second-pass netlist with 10 x 10 um capacitors (`signoff sim ... cmfb_loop --schematic`, tt).

| Capacitor from | to | CMFB phase margin |
|---|---|---|
| X | source of the output cascode (sn, sp) | -20.6° |
| each output | X (plain Miller) | 31.1° |
| each output | `nb`, source of the cascode xnb above the X sink (chosen) | 79.6° |
| none | | -30.4° |

The first arrangement is the one the first pass tried (-10° then). The capacitor's current enters the source of the output cascode in phase with X, and the cascode passes it to the output. The sink pulls the output the other way with gm9 times the same voltage, so the two paths cancel at gm9/Cc and leave a right-half-plane zero. The capacitor only loads X and never senses the output, so nothing splits the poles, and X and the outputs remain two low poles with the zero on top.

In the chosen arrangement the capacitor senses the output and returns its current through the low impedance of `nb` into X, as a current-buffer (Ahuja) compensation. The output pole moves out, X becomes the dominant pole and no signal path runs forward through the capacitor. Because `nb` is quiet for differential signals, each capacitor loads its output like a capacitor to ground. With 12 x 12 um (about 0.29 pF) the worst differential UGF falls by about 6 % against 10 x 10 um, and the worst CMFB margin rises from 49.6° to 71.7° after extraction.

The degeneration of the CMFB pairs is lighter than in the first pass (20 um of `res_xhigh_po` against 28 um, with four times the pair width), because the output common-mode error under mismatch is the current mismatch of the CMFB loads and sinks divided by the pairs' transconductance. `keigm.mismatch` gives a sigma of 4.7 mV for the common-mode output at tt, mostly from xla, xlb, xsa and xsb. `cm_error` is the absolute value, whose spread is 0.60 times the sigma of a centred Gaussian, so the simulated 2.72 mV over 30 schematic samples agrees with it.

### Changes from the plan

- **Core device.** The plan asks for a native core device with lifted gates. A trial deck of the first pass lost regulation at sf, 27 °C and at ff, 85 °C, 1.08 V, so the core is LVT, as the plan's open question allows.
- **CMFB compensation.** The plan returned the capacitor to the source of the NMOS cascode M7, M8 of the output stack. That is the arrangement with the right-half-plane zero above. The capacitor now returns to the cascode source inside the CMFB amplifier.

## Figures

Extracted netlist, worst of 30 mismatch samples at each corner, from `signoff run signoff/gmc_cell.toml` on the layout that `make all` builds (run of 2026-12-22 on this machine, commit "Second-pass figures and layout"). `studies/worst_by_corner.py` writes the table from the run's `spec/values.csv`. UGF, current and CM error are worst at their own corner, gain and margins are least.

FIGURES

The tightest rows are the UGF at ss against the design's own 11 MHz and the CMFB loop phase margin at ff. PSRR has no bench yet and stands in `signoff/pending`.

## Planted faults

| Fault | Patch | Row it must fail | Figure without and with the fault |
|---|---|---|---|
| CMFB compensation removed | `tests/faults/cmfb_compensation_removed.patch` | `cmfb_phase_margin` (locked, 45°) | 71.7° worst after extraction, and -28 to -32° nominal on the schematic at every corner without the capacitors |
| PMOS cascode xm5 cut to 0.35 um | `tests/faults/cascode_short.patch` | `dc_gain_margin` (project, 46 dB) | 51.9 dB worst, and 39.4 dB at ss on the schematic with the fault |

The PMOS stack sets the output resistance. At tt the folding node sees the native pair's drain conductance (9 uS) beside the folding source, so the PMOS side gives about 4 MOhm against 44 MOhm on the NMOS side, and cutting the PMOS cascode cost 9 to 12 dB on the schematic (ss_cold, tt and ss). An NMOS cascode cut to 0.15 um cost 0.3 dB at ss on the schematic.

## Start-up

`benches/startup.sp` ramps the supply from 0 V in 100 ns and in 10 us with the cell in unity feedback. Twenty microseconds after the ramp it checks that the supply current is within 5 % of the operating point and the output common mode within 15 mV of VCM (`settled`), and it prints how long that took (`settle_us`). The transient runs 5 us past that point, so a cell that settles late reads more than 20 us and fails `startup_time` as well. A cell whose operating-point current is under 1 uA counts as dead. The deck uses gear integration, because the trapezoidal method left the current ringing by a few per cent after the fast ramp. `tests/test_startup_bench.py` holds the deck to behavioural cells with hand figures: an RC cell, each limit from both sides, a latch that stays off, a dead cell and two cells that make ngspice fail.

## Layout

`keigm layout build/gmc_cell` writes `gmc_cell.tcl` and runs Magic twice. The first run places every device from Magic's own generators in a scratch folder, and the terminal positions are read back from the cells Magic wrote. The second run places, routes and labels the cell and writes `gmc_cell.mag` and the GDS.

- Five bands from the bottom hold the bias resistor, the sinks, the degeneration resistors and the CMFB sinks, then the input-pair quad with the CMFB pairs, the tail and the core's xmb2, then the NMOS cascodes, CMFB tails and NMOS bias under the PMOS bias and CMFB loads, then the folding sources under the PMOS cascodes, and last the capacitors. Each band is a row on its lower rail, a routing channel and a row hung from its upper rail.
- Drain and source stubs step a full stub pitch away from the gate contact, and a finger moves away from its neighbour where their stubs would meet, so any legal length builds (the planted fault draws xm5 at 0.35 um). A run of fingers that share a ring gets one row of ring contacts.
- The two MiM capacitors hang in their own row above the top VDDA rail, with their own channel. Tracks and neighbours keep 1.2 um from a capacitor's bottom plate (capm.2b, capm.11).
- The input pair is two rows, D A B B A D over D B A A B D, with dummy fingers whose every terminal is on VSSA. The CMFB pairs alternate and the other matched pairs are interdigitated.
- Every NMOS, the native devices included, and the resistors sit in one deep n-well. Its p-well taps go to VSSA and its n-well ring to VDDA. A p+ substrate ring tied to VSSA surrounds the cell.

LAYOUTSIZE

## Hand figures

Operating point from `studies/operating_point.py tt` and `ss_cold` (output in `studies/operating_point.txt`).

- Each input device carries 8.3 uA in four fingers at gm/ID 20.0, so gm1 is 166 uS at tt.
- The folding sources sit at Vsd 0.275 V against Vdsat 0.131 V at tt, and at 0.190 V against 0.091 V at ss_cold.
- The sinks sit at Vds 0.167 V against Vdsat 0.098 V at tt, and at 0.136 V against 0.073 V at ss_cold. This is now the tightest headroom in the cell.
- The core carries 2.08 uA in each branch at tt and 1.55 uA at ss_cold.

## Benches

| Bench | Figures | Method |
|---|---|---|
| `diff_loop` | `dc_gain_db`, `ugf_mhz`, `pm_deg` | unity-gain differential feedback, differential Tian probe (two AC runs) in the feedback wires |
| `cmfb_loop` | `dc_gain_db`, `ugf_mhz`, `pm_deg` | common-mode Tian probe between the outputs and CMSENSEP, CMSENSEN, differential loop closed |
| `op` | `total_ua`, `cm_error_mv` | operating point in unity feedback |
| `startup` | `settled`, `settle_us`, `op_ua` | supply ramp from 0 V in `{ramp}`, read 20 us after it |

`tests/test_benches.py` runs the loop and op decks on a behavioural cell (`tests/cases/gmc_macro.sp`) whose loop gains, poles, current and common-mode offset are known, and holds the printed figures to the hand values (0.1 dB, 2 % and 1°).
