# Device tables and the hand model

Sizing starts from device tables measured in ngspice at every locked corner and from hand equations that read them. `keigm char` writes the tables, `keigm/lookup.py` interpolates them, and `keigm/handmodel.py` turns them into the operating point and the small-signal figures of a circuit. The tests hold all three to ngspice and to signoff.

## Sweeps

`keigm char --device D --L A:B --W A:B --vdd 1.2 [--corners LIST]` runs one ngspice session per device, corner and finger width. Every (W, L, Vsb) combination is one instance on shared gate and drain sources, and a nested `.dc` sweep steps Vgs inside Vds. A PMOS is swept with negative voltages and stored as magnitudes.

| Axis | Points |
|---|---|
| finger width | the kit's width bins inside the range (0.42, 0.7, 1, 2, 3, 5 and 7 um) and both ends, or the listed widths |
| L | a geometric grid with steps of at most 1.25 times, ends included, or the listed lengths |
| Vsb | 0 to 0.75 V in steps of 0.15 V |
| Vds | 0.05 V to the larger of `--vdd` and the corner's supply, in steps of 0.05 V |
| Vgs | the same top in steps of 10 mV, from 0 V (from -0.5 V for the native device, whose threshold is near 0 V) |

Each point stores ID, gm, gds, gmbs, the total gate capacitance, Vth and Vdsat. The lookup derives ID/W, gm/ID, gm/gds, fT = gm / (2 pi Cgg) and Cgg/W from them. BSIM4 reports cgg without the overlap and fringe terms, so the session also drives every gate with an AC source at mid bias and adds the difference between the measured gate current and cgg at every bias. That difference is about 0.5 fF per um of width for the LVT NMOS (about 10 % of cgg at L = 1 um) and 0.04 fF per um for the LVT PMOS, and it moves by less than 0.1 fF per um with bias.

The default grids (`make char`) are L from 0.15 to 8 um for the LVT NMOS, 0.35 to 20 um for the LVT PMOS (the start-up source is 20 um long) and 0.6 to 0.905 um for the native device, each over every width bin from 0.42 to 30 um. The native device's top bin ends at 0.90799 um, so ngspice finds no model at 0.908 um itself, and the catalogue in `keigm/kit.py` now stops at 0.905 um, the last length on the 5 nm grid.

| Output | Contents |
|---|---|
| `build/char/D/CORNER.npz` | the whole grid, with the corner's process, supply, temperature and passives |
| `build/char/D/CORNER.csv` | the customary chart slice for reading by eye (widest finger, Vsb = 0, Vds nearest half the supply) |
| `build/char/D/CORNER.png` | gm/ID against ID/W and gm/gds against gm/ID, one curve per L, on the same slice |
| `build/char/passives/CORNER.toml` | `res_high_po` and `res_xhigh_po` (W = 0.35 um) as a fixed part plus a part per um of L, and `cap_mim_m3_1` as an area and a perimeter term, each fitted to two sizes |

### Why the tables have a width axis

The kit's models are binned in width, and narrow fingers differ. At tt, a 7 um long LVT PMOS at |Vgs| = 0.55 V and |Vds| = 0.4 V has gds/ID of 0.036 at 0.5 um, 0.052 at 2 um and 0.040 from 7 um up, and its ID/W falls by 35 % from 0.5 to 7 um (`studies/finger_width.py`, output in `studies/finger_width.txt`). Above 7 um all three figures stay within 1 %. A first trial with one table width of 5 um put the gds of the 28.8 um folding-source fingers of gmc_cell 33 % away from ngspice, and the folded-cascode gain depends on it directly.

### Corners

Each locked corner is composed in `keigm/kit.py` from the kit's FET, resistor and capacitor parameter files exactly as the limits file states it, because the kit's own library sections pair every FET corner with nominal passives. `tests/test_corners.py` runs `signoff sim` on a small deck (`tests/cases/corner_point.toml`, one LVT NMOS and one `res_high_po` of 43 um) at ss_cold and holds the table's drain current and the fitted resistance to it within 1 %. Both agree to better than 1e-6, because the include lines of the two decks are the same. A corner built from the kit's `ss` section alone gives the same drain current but a resistance 12.1 % low, so only the passive figure can tell the two apart, and the test checks that it does.

### Characterisation in CI

`make char-ci` sweeps the full grid at the sizing corners (tt, ss_cold and ff_hot) and fits the passives. An earlier form swept only the lengths and finger widths of the adopted netlist, but the sizer's seed and its table-swap fault look up others, and a list table refuses a length or width between its entries. The LVT NMOS tables run to L = 20 um, the catalogue's limit, so that a PMOS length looked up in the NMOS table under the swap stays on the table. CI then runs `make hand`, which prints the hand model at the three sizing corners.

## Lookup

`lookup.load(device, corner).at(w=, l=, vds=, vsb=, gm_id= | id_w= | vgs=)` returns every quantity at one point of a finger. It interpolates linearly in log W, log L, Vsb and Vds on the logarithm of ID, gm, gds, gmbs and Cgg, and directly on Vth and Vdsat, then along Vgs in the same way. A gm/ID query is answered on the branch from the weak-inversion peak towards strong inversion, where gm/ID falls monotonically. A query outside the table, a table of another kit or format, and a damaged or truncated file are errors with the reason.

Held to ngspice operating points of gmc_cell at tt, the lookups on its own lengths and widths give gm within 0.3 % and gds within 1.5 %, except for the sinks xm9 and xm10 (7 %), which sit 70 mV from the edge of saturation, where gds bends fastest between the 50 mV Vds points (`tests/test_handmodel.py`).

### Points over 1/UT

No MOSFET reaches a gm/ID above 1/UT, where UT = kT/q at the table's temperature, yet BSIM4 gives such points on the narrowest long native finger in deep weak inversion. `keigm char` marks them in the `nonphysical` array of the `.npz` and in the column of the same name in the `.csv`, and it prints their count per table. The run of 2026-12-22 from 21:24 UTC (`keigm char --device nfet_01v8_lvt,pfet_01v8_lvt,nfet_03v3_nvt,passives --corners tt,ss_cold,ff_hot --vdd 1.2 --no-plots --workers 2`, the grid of `make char-ci`) found them only in the native tables at tt and ss_cold. All of them lie at W = 0.42 um and L = 0.905 um.

| Table | Points over 1/UT | 1/UT |
|---|---|---|
| nfet_03v3_nvt at tt | 4416 of 590976 | 38.7 /V at 27 C |
| nfet_03v3_nvt at ss_cold | 7848 of 590976 | 49.8 /V at -40 C |
| nfet_03v3_nvt at ff_hot, and both LVT devices at tt, ss_cold and ff_hot | 0 | |

Most of these points carry less than 1 pA, and 685 (tt) and 1227 (ss_cold) lie above it. The review counted 683 at tt with k rounded to 8.617e-5 eV/K. The lookup refuses a gm/ID request above 1/UT, and it refuses any lookup whose interpolation in W, L, Vsb, Vds or Vgs draws on a marked point, with an error that names the device, the corner, the gm/ID and the bound. Tables written before the mark existed get it from their own gm/ID and temperature when they load, and a table without its temperature is refused. The sizer's gm/ID stays under 26 /V, so neither the sizer nor the hand model comes near these points, and `make hand` and `make size-check` print the same figures as before the mark. `tests/test_physical_bound.py` holds a point just above and just below the bound at 27 C and at -40 C.

## Hand model

### Two-stage OTA of the thesis

`handmodel.two_stage` implements the first-stage gain Av1 = gm1 / (gds2 + gds4), the second-stage gain Av2 = gm6 / (gds6 + gds7) and the single pole (gds2 + gds4) / Cp of the first stage, from "The floating-gate MOS transistor as non-volatile memory in analog circuits", chapter 3, sections 3.4.2 to 3.4.4. The thesis's M6 is the common-source device and M7 its sink, as in its equations. The operating point comes from the tables: the reference diode's Vgs sets the tail and the sink, the output sits at the input common mode in unity feedback, M6 takes the current of M7, and the pair's source settles by iteration.

The test case `tests/cases/two_stage_ota.spice` (LVT devices at 1.2 V, 5 uA reference, ratios without systematic offset) agrees with the ngspice operating point at tt within 0.2 % in gm1, gds2, gds4, gm6, gds6 and gds7, and within 0.4 % (0.04 dB) in Av1 (51.5 against 51.2) and in the open-loop gain (`tests/test_handmodel.py`, which holds them to 10 % in gm, 20 % in gds and 1.5 dB in gain).

### gmc_cell

`handmodel.folded_cascode` reads the rendered netlist and solves the cell branch by branch.

- The constant-gm core: Vgs(mb1) = Vgs(mb2) + I R at equal currents, with the body effect of mb2 and R from the corner's passives, solved by bisection.
- The cascode gate biases from their diode branches, the pair's source and the folding node by iteration, the output at VCM, and the sinks at the current that the folding sources leave.
- The CMFB amplifier at balance: each native pair carries its tail, the loads feed the cascode branch, and X sits where the output sinks carry the folded current.

The small-signal figures follow from these points.

| Figure | Equation |
|---|---|
| transconductance | Gm = gm1 g5 / (g5 + gds1 + gds3), with g5 = gm5 + gmb5 + gds5 |
| output resistance | the PMOS stack (gm5 + gmb5) ro5 (ro1 ∥ ro3) in parallel with the NMOS stack (gm7 + gmb7) ro7 ro9 |
| DC gain | Gm Rout |
| UGF | Gm / (2 pi Cout), Cout = load + MiM + input gates + CMSENSE gates + cascode overlap |
| folding pole | (g5 + gds1 + gds3) / (2 pi Cfold), Cfold = Cgg5 + half the overlap of xm1 and xm3 |
| phase margin | 90° less the phase of the folding pole at the UGF |
| input noise | thermal only, the root of 2 · 4kT (γ1 gm1 + γ3 gm3 + γ9 gm9 / d²) / gm1², d = Gm / gm1 (the sinks' noise does not divide at the folding node), γ per device model from the kit's BSIM4: 1.3 native, 1.65 LVT NMOS, 0.8 LVT PMOS |
| offset sigma | √2 times the root sum of the pair, the folding sources scaled by gm3/gm1 and the sinks by gm9/Gm (their error current does not divide at the folding node), each Avt / √(WL) |
| headroom | Vds - Vdsat of every device, at least 0.1 V on every CMFB device at ss_cold |

On the hand sizes of the second pass, the native pair's own output conductance (10 uS over four fingers at tt) takes 19 % of its signal current at the folding node, so Gm is 149 uS against gm1 of 184 uS. Without that division the hand gain read 1.8 dB high and the UGF 25 % high. At tt, Cout is 1.36 pF: 1 pF of load, 0.295 pF of MiM, 35 fF of input gate and 24 fF of CMSENSE gate.

Against one nominal schematic run of each sign-off bench (`studies/hand_vs_ngspice.py`, output in `studies/hand_vs_ngspice.txt`, run of 2026-12-22 on the adopted sizes and the tables of `make char-ci`):

| Corner | DC gain (dB) hand / ngspice | UGF (MHz) | Phase margin (deg) | Current (uA) |
|---|---|---|---|---|
| tt | 58.00 / 58.02 | 18.18 / 17.72 | 83.2 / 82.2 | 36.68 / 36.63 |
| ss_cold | 57.59 / 57.73 | 16.21 / 15.73 | 83.7 / 83.3 | 27.58 / 27.37 |
| ff_hot | 57.58 / 57.58 | 20.56 / 20.13 | 82.6 / 81.2 | 47.58 / 47.77 |

The same study on the hand sizes gave the UGF within 1.7 % and the phase margin 3.5 to 4 degrees high, because the model keeps only the folding pole. The adopted sizes put that pole further out, so the margin now reads 0.4 to 1.4 degrees high, and the UGF reads 2.1 to 3.1 % high. On the hand sizes, the offset sigma is 2.81 mV at tt, against 2.82 mV from the linear budget of `python -m keigm.mismatch`. On the hand sizes, the hand noise figure with the long-channel γ of 2/3 was 15.7 nV/rtHz at tt, against a thermal floor of 21.0 nV/rtHz from ngspice's `.noise` at 10 MHz. The channel noise of each device (`studies/noise_split.py`) gave γ of 1.31 for the native pair, 1.57 for the sinks and 0.79 for the folding sources on those sizes, and 1.30, 1.72 and 0.83 on trial 14 (output in `studies/noise_split.txt`, run on 2026-12-22, floor 18.42 nV/rtHz at 10 MHz, 60 % from the pair). The hand model now takes 1.3, 1.65 and 0.8 per model. On trial 14 it gives 18.26 nV/rtHz at tt against 18.74 from `benches/noise.sp` at 1 MHz, where flicker noise adds about 2 %, and `tests/test_handmodel.py` holds the two within 0.85 to 1.15.

### Headroom at ss_cold

On the hand sizes the hand model found the CMFB sinks xsa and xsb with 0.063 V of Vds - Vdsat at ss_cold and the loads xla and xlb with 0.097 V, under the 0.1 V that the review asked of every CMFB device, and the ngspice operating point agreed. `keigm size` now rejects every trial that misses it before simulation. The adopted sizes keep 0.110 V or more on every CMFB device at ss_cold by hand, and ngspice gives xsb 0.107 V and xla 0.134 V (`studies/operating_point.txt`).

## Run times

Full characterisation of the three devices and the passives at the seven locked corners, on the default grids of that day with NMOS lengths to 8 um (175 ngspice sessions, 0.96 GB of tables), run on 2026-12-22 on this machine (8 cores of an AMD EPYC, 23 GiB, Debian 13, ngspice 45) with

    keigm char --device nfet_01v8_lvt,pfet_01v8_lvt,nfet_03v3_nvt,passives --vdd 1.2 --workers N

| Cores | Wall time | Budget of the plan |
|---|---|---|
| 8 (`--workers 8`) | 77 s | 5 min |
| 2 (`taskset -c 0,1`, `--workers 2`) | 264 s | 20 min |

`make char-ci`, the full grid of the three devices and the passives at tt, ss_cold and ff_hot, took 48 s in `.ci/run` on a clean clone on the same machine and day, against the plan's budget of 1 minute on 8 cores. In its earlier form on the adopted lengths and widths alone it took 15 s. The machine ran nothing else during the two full runs. The worker that brings the last width of a table merges, compresses and plots it while the others sweep on. This is a benchmark run, not a timed test.
