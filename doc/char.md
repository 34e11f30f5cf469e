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

Each point stores ID, gm, gds, gmbs, the total gate capacitance, BSIM4's intrinsic gate-source and gate-drain capacitances (cgs and cgd), Vth and Vdsat. The lookup derives ID/W, gm/ID, gm/gds, fT = gm / (2 pi Cgg), Cgg/W, Cgs/W and Cgd/W from them. BSIM4 reports cgg without the overlap and fringe terms, so the session also drives every gate with an AC source at mid bias and adds the difference between the measured gate current and cgg at every bias. That difference is about 0.5 fF per um of width for the LVT NMOS (about 10 % of cgg at L = 1 um) and 0.04 fF per um for the LVT PMOS, and it moves by less than 0.1 fF per um with bias.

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

The tables are of format 3 since they hold cgs and cgd, and the lookup refuses the tables of format 2, so `make char-ci` must run again on every machine that has them. On this machine `keigm char --device nfet_01v8_lvt,pfet_01v8_lvt,nfet_03v3_nvt,passives --corners tt,ss_cold,ff_hot --vdd 1.2 --no-plots --workers 2` took 162 s and wrote 0.60 GB (run of 2026-12-23 from 04:42 UTC), against 0.45 GB of format 2.

## Lookup

`lookup.load(device, corner).at(w=, l=, vds=, vsb=, gm_id= | id_w= | vgs=)` returns every quantity at one point of a finger. It interpolates linearly in log W, log L, Vsb and Vds on the logarithm of ID, gm, gds, gmbs, Cgg, Cgs and Cgd, and directly on Vth and Vdsat, then along Vgs in the same way. Cgs taken directly in log W read 6 % high halfway between the width bins of 1 and 2 um. A gm/ID query is answered on the branch from the weak-inversion peak towards strong inversion, where gm/ID falls monotonically. A query outside the table, a table of another kit or format, and a damaged or truncated file are errors with the reason.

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

### CMFB loop

`handmodel.cmfb_loop(tables, netlist_text, c_load, vdd=None, vcm=0.5, c_comp=None, operating_point=None)` gives the common-mode loop of gmc_cell as `benches/cmfb_loop.sp` measures it. It returns a dictionary with the DC gain, the UGF, the last crossing, the phase and gain margins, the poles of the loop and the hand estimates that explain them, and `keigm hand --load PF` prints it. `c_load` is the load of each output in farads, `c_comp` replaces the MiM of each output, and `operating_point` takes the `folded_cascode` result of the same tables and netlist.

The loop has too many coupled nodes for a product of stage gains, so the model solves the small-signal common-mode half circuit built from the table points of `folded_cascode`. Both halves are merged into one, so every matched pair of devices counts twice, VOUTP and VOUTN become one node loaded with 2 c_load, and the two MiM capacitors become 2 Cc from that node to nb. The loop is broken at the sensing gates, which load the outputs with their own capacitance, and T = -v_out / v_sense follows from (G + sC) v = (g + sc) v_sense. As in the bench, the UGF is the first crossing of 0 dB, the phase margin is the least of 180 degrees plus the phase of T, unwrapped from DC, at the first and at the last falling crossing, and the gain margin is the least loss of T wherever its phase is past -180 degrees.

| Node | Where it is |
|---|---|
| ta, tv | sources of the sensing devices (ca1, cb1) and of the devices on VCM (ca2, cb2), joined by rda and rdb |
| ca, cb | folding nodes of the CMFB branch, at the sources of the cascodes ka and kb |
| xd, na | the cascoded diode of sa and na |
| x, nb | the high-impedance node X, and the source of the buffer cascode nb where the MiM capacitors return |
| sn, out, fp, tail | the sinks' drains, the outputs, the folding nodes and the input pair's tail (the bench ties each input to the opposite output) |
| bnc, bpc, bp, nbt, rs | the cascode gate biases, the constant-gm core and its resistor |

Each device is gm, gmb and gds between its nodes, with its intrinsic gate capacitance split into gate-source, gate-drain and gate-body parts and half the overlap (cov) at each of source and drain. `handmodel.gate_split` reads cgs and cgd from the tables and gives the body the rest of cgg less the overlap. On the adopted design at tt the test holds cgs and cgd of ten devices of the loop within 3 % (or 0.2 fF) of ngspice's operating point.

The drain does not answer the gate through cgd alone. The kit's models partition the channel charge 40/60 between drain and source (capMod 2, xpart = 0), so in saturation the drain charge moves by dQd/dVg = 0.4 (cgs + cgd), while a reciprocal cgd gives the drain only cgd. The model adds the difference as a transcapacitance from drain to source, a current -s Cm vgs with Cm = 0.4 (cgs + cgd) - cgd, which delays gm by the channel's transit. On the sinks m9 and m10 Cm is 26 fF against a cgs of 77 fF, and on the diode mnc it takes 17 fF off its 43 fF of cgs at bnc. BSIM's own cdg reads 0.34 to 0.41 of cgs + cgd on the 23 devices of the loop at tt and ff_hot, and the test holds 0.4 (cgs + cgd) within 15 % of it on ten of them.

Four parts of the model carry most of its accuracy. Taking each out of the model in turn on the adopted design gives these errors against the bench (`studies/cmfb_loop_hand.txt` and `studies/cmfb_peaking.txt`):

| Part taken out | Error |
|---|---|
| drain conductance of the native pairs | gain 11.5 dB high at tt |
| transit term, gate capacitance reciprocal only | gain margin at 1 pF 4.4 dB high at tt and 4.1 high at ff_hot, and no second crossing |
| bias nodes bnc, bpc, bp, nbt and rs, held at AC ground | margin at 4 pF 13.4 degrees low at tt and 11.0 low at ff, and at 1 pF 72.3 high at tt |
| gate capacitance split, cgg whole at the source | margin at 4 pF 3.9 degrees high at tt and 4.9 high at ff, and at 1 pF 32.7 low at tt |

The devices on VCM see the swing of cb, which follows X through the output conductance of kb, and with a gm/gds near 17 they pull the degeneration node, so the native pairs lower the resistance at X. The cascode gate biases are diodes of 300 to 340 kOhm, and the cascodes' gates ride on them through their gate capacitance. bnc takes part in the pair near 10 MHz, because it couples to sn through m7 and m8 and to nb through the buffer cascode. The PMOS cascodes ka, kb and m5 sit in moderate inversion with most of their gate capacitance to the body (40 of 52 fF on ka), so a model that puts it at the source adds about 40 fF to each of ca and cb.

The dictionary also holds hand estimates from the X, nb and output nodes alone. G is gm + gmb + gds of the buffer cascode nb, Gm2 = 2 gm9, Cc stands for both MiM capacitors, and Cx, Cnb and Cout are the nodes' capacitance to ground (Cout without Cc).

| Key | Estimate |
|---|---|
| `gx_us` | Gx, the current into X per volt of common mode through both paths (the DC solution at X over the resistance there) |
| `p1_hz` | the dominant pole, near 1 / (2 pi Rx Gm2 Rout Cc) |
| `ugf_estimate_hz` | Gx / (2 pi Cc), the UGF past the dominant pole |
| `pair_estimate_hz`, `pair_q_estimate` | the non-dominant pair of X and the outputs, w0 = sqrt(b1 / b3) near sqrt(G Gm2 / (Cx Cout)) and Q = sqrt(b1 b3) / b2, with b1 = G Gm2 Cc, b2 = Cx G (Cout + Cc) and b3 = Cx (Cout (Cnb + Cc) + Cc Cnb) |
| `buffer_zero_hz` | G / (2 pi (Cnb + Cc)), the left-half-plane zero of the current buffer |
| `mirror_pole_hz` | gm of sa over 2 pi times the capacitance at xd |
| `poles_hz` | every pole of the broken loop, from the generalised eigenvalues of G and C |
| `closed_poles_hz`, `closed_unstable_poles` | every pole with the sensing gates tied back to the outputs, and the count of them in the right half plane |

On the adopted design at tt the UGF estimate reads 5 to 7 % under the solved UGF, and the pair estimate lies within 16 % of the solved pair. The estimates leave out the sinks' transit and bnc, so the estimated Q (1.7 at 1 pF) is far under the Q of the broken loop's own pair (4.2 at 10.7 MHz), and only the nodal solution tells whether the loop crosses 0 dB again.

#### The pair at 1 pF

With 1 pF on each output the pair of X, nb and the outputs lifts the loop past 0 dB again near 11 MHz, and `benches/cmfb_loop.sp` reads the least margin over the first and the last crossing and the gain margin. The model read the first crossing well but put the peak 4 to 7.5 dB too low. Two things were missing. The transit term above was one, worth 3.5 to 5.6 dB of gain margin on the adopted design and the 1 pF seed. The other was the split of cgg, which the tables did not hold. It was integrated from cgg along Vgs, on the premise that the channel is off at the table's first Vgs. At Vgs = 0 BSIM still couples a fifth of a long LVT NMOS's gate capacitance to the source (2.2 of 12.0 fF on a finger of the sinks), so cgs of the sinks read 9 % low and their cgb high, which was worth another 1.4 to 2.5 dB. The same split counted the overlap twice, once in cgb and once at source and drain.

To find them we built the same half circuit on ngspice's own operating point (`studies/cmfb_peaking.py`). With BSIM's whole charge matrix, the overlaps and the junctions it meets the bench within 0.1 dB of gain margin and 4.2 degrees. With reciprocal gate capacitance on the same values it read 4.2 dB high at tt, and the transit term alone brings that to within 0.35 dB. Swapping the table values for ngspice's, one kind at a time, then showed that the split of cgs and cgb carried the rest.

`studies/cmfb_peaking.py` compares the model on the tables of `build/char` (format 3) with the bench through `keigm.spice`, on the adopted design and on the sizer's seed (`tests/cases/gmc_cell_seed_mim_1p.spice`) with three MiM sizes. The run of 2026-12-23 from 05:50 UTC at commit e1f9d16 (`taskset -c 0,1 .venv/bin/python studies/cmfb_peaking.py`, output in `studies/cmfb_peaking.txt`) gave:

| Design (MiM per output at tt) | Corner | Load (pF) | Gain margin (dB) hand / bench | Margin over the crossings (deg) hand / bench | Last crossing (MHz) hand / bench |
|---|---|---|---|---|---|
| adopted (0.40 pF) | tt | 1 | 1.67 / 1.36 | 14.4 / 13.1 | 11.02 / 10.80 |
| adopted | tt | 4 | 6.17 / 5.87 | 59.3 / 57.8 | |
| adopted | ss_cold | 1 | 2.39 / 2.07 | 21.2 / 18.0 | 9.62 / 9.56 |
| adopted | ss_cold | 4 | 6.54 / 6.26 | 65.5 / 64.7 | |
| adopted | ff_hot | 1 | 2.76 / 2.17 | 31.1 / 31.5 | 11.45 / 11.10 |
| adopted | ff_hot | 4 | 5.98 / 5.52 | 48.3 / 46.5 | |
| seed (1.0 pF) | tt | 1 | -1.16 / -1.52 | -6.2 / -8.3 | 11.65 / 11.31 |
| seed (1.0 pF) | tt | 4 | 5.85 / 5.31 | 97.4 / 96.8 | |
| seed (1.0 pF) | ss_cold | 1 | 0.52 / 0.18 | 1.6 / -2.5 | 10.16 / 9.97 |
| seed (1.0 pF) | ss_cold | 4 | 6.89 / 6.37 | 98.4 / 97.7 | |
| seed (1.0 pF) | ff_hot | 1 | -0.99 / -1.08 | -6.7 / -8.0 | 12.76 / 12.35 |
| seed (1.0 pF) | ff_hot | 4 | 5.73 / 5.31 | 94.9 / 94.2 | |
| seed (0.3 pF) | tt | 1 | 7.33 / 6.47 | 73.3 / 71.0 | |
| seed (0.3 pF) | tt | 4 | 7.39 / 6.81 | 35.4 / 33.6 | |
| seed (0.3 pF) | ss_cold | 1 | 7.91 / 7.07 | 77.9 / 76.1 | |
| seed (0.3 pF) | ss_cold | 4 | 8.18 / 7.68 | 41.5 / 40.1 | |
| seed (0.3 pF) | ff_hot | 1 | 6.39 / 5.90 | 64.5 / 61.2 | |
| seed (0.3 pF) | ff_hot | 4 | 6.08 / 5.75 | 26.8 / 25.0 | |
| seed (0.2 pF) | tt | 1 | 6.93 / 6.17 | 46.3 / 42.9 | |
| seed (0.2 pF) | tt | 4 | 5.48 / 4.93 | 18.2 / 16.7 | |
| seed (0.2 pF) | ss_cold | 1 | 7.64 / 6.93 | 53.6 / 50.9 | |
| seed (0.2 pF) | ss_cold | 4 | 6.49 / 6.03 | 22.7 / 21.6 | |
| seed (0.2 pF) | ff_hot | 1 | 5.57 / 4.91 | 34.0 / 30.5 | |
| seed (0.2 pF) | ff_hot | 4 | 4.06 / 3.53 | 12.1 / 10.7 | |

The model finds a second crossing exactly where the bench does. It reads the gain margin 0.1 to 0.9 dB high and the margin at a single crossing 0.6 to 3.5 degrees high, and the margin over two crossings within 4.1 degrees. The seed with 1 pF of MiM at ss_cold sits on the edge, at 1.6 degrees by hand and -2.5 on the bench. `tests/test_cmfb_loop.py` holds the gain margin within 1.5 dB, the margin over the crossings within 10 degrees and the second crossing on the adopted design at tt and ff_hot and on the 1 pF seed at tt, all at 1 pF. Twice the pair's Q, planted in the model's loop, moves the gain margin by 5.5 to 7 dB there and is caught, as is the model without the transit term.

The bench's figures lose their meaning once the broken loop's own pair lies in the right half plane. On the adopted design at tt with 1 pF the pair crosses over at 22 um a side, and the bench then reads 102 degrees and no gain margin, where 21 um read -35.7 degrees and -15.5 dB (`studies/cmfb_peaking.txt`). The model counts the poles of the closed loop in the right half plane (`closed_unstable_poles`) and finds two from 16 um up, where the bench's margin turns negative.

#### Against the bench

`studies/cmfb_loop_hand.py` (output in `studies/cmfb_loop_hand.txt`, run of 2026-12-23 from 05:48 UTC) compares the model on the tables of `build/char` with nominal schematic runs of the bench. The adopted design runs through `signoff sim signoff/gmc_cell.toml cmfb_loop --schematic --samples 0 --at cload=1p,4p`, and the seed of the 4 pF sizing run (`tests/cases/sizes_4pf_seed.toml`, trial 0 of `design/gmc_cell_4pf/report.md`) runs through the same deck in `keigm.spice`. `make char-ci` makes tables at the sizing corners only, so the ff tables came from `keigm char --device nfet_01v8_lvt,pfet_01v8_lvt,nfet_03v3_nvt,passives --corners ff --vdd 1.2 --no-plots --workers 2` (run of 2026-12-23 from 05:47 UTC, 69 s). The margin is the least over the first and the last crossing.

| Design | Corner | Load (pF) | Gain (dB) hand / bench | UGF (MHz) hand / bench | Margin (deg) hand / bench |
|---|---|---|---|---|---|
| adopted | tt | 1 | 88.72 / 88.97 | 3.267 / 3.279 | 14.4 / 13.1 |
| adopted | tt | 4 | 88.72 / 88.97 | 3.331 / 3.332 | 59.3 / 57.8 |
| adopted | ff | 1 | 91.39 / 91.67 | 4.573 / 4.605 | 81.7 / 80.6 |
| adopted | ff | 4 | 91.39 / 91.67 | 4.239 / 4.241 | 44.0 / 42.9 |
| adopted | ff_hot | 1 | 89.92 / 90.05 | 4.317 / 4.349 | 31.1 / 31.5 |
| adopted | ff_hot | 4 | 89.92 / 90.05 | 4.123 / 4.127 | 48.3 / 46.5 |
| adopted | ss_cold | 1 | 85.56 / 86.10 | 2.572 / 2.572 | 21.2 / 18.0 |
| adopted | ss_cold | 4 | 85.56 / 86.10 | 2.695 / 2.682 | 65.5 / 64.7 |
| seed 4 pF | tt | 1 | 87.09 / 87.27 | 3.314 / 3.332 | 85.7 / 84.3 |
| seed 4 pF | tt | 4 | 87.09 / 87.27 | 3.313 / 3.300 | 52.9 / 50.8 |
| seed 4 pF | ff | 1 | 90.04 / 90.33 | 4.612 / 4.656 | 79.1 / 77.2 |
| seed 4 pF | ff | 4 | 90.04 / 90.33 | 4.128 / 4.104 | 40.0 / 38.2 |
| seed 4 pF | ff_hot | 1 | 88.53 / 88.54 | 4.411 / 4.457 | 81.0 / 79.1 |
| seed 4 pF | ff_hot | 4 | 88.53 / 88.54 | 4.038 / 4.012 | 42.0 / 39.7 |
| seed 4 pF | ss_cold | 1 | 83.65 / 84.17 | 2.591 / 2.593 | 88.4 / 87.1 |
| seed 4 pF | ss_cold | 4 | 83.65 / 84.17 | 2.677 / 2.663 | 59.9 / 58.5 |

The model agrees within 0.54 dB, 1.1 % and 3.2 degrees. `tests/test_cmfb_loop.py` holds it within 1.5 dB, 10 % and 4 degrees on the adopted design at tt and ff, 1 and 4 pF, and on the 4 pF seed at ff, 4 pF. The same test shows that these tolerances catch the MiM capacitors moved from nb to VSSA in the model (a margin below zero) and a doubled MiM (the UGF about half).

#### Why 4 pF misses at ff

Past the dominant pole the loop is Gx / (s Cc), so the UGF hardly moves with the load (4.57 MHz at 1 pF and 4.24 MHz at 4 pF at ff on the adopted design). The broken loop's pair falls with the root of the output capacitance, from 12.0 MHz (Q of 2.9) at 1 pF to 7.7 MHz (Q of 1.1) at 4 pF, so the margin falls from 81.7 to 44.0 degrees (80.6 and 42.9 on the bench). ff is the worst corner because its MiM is at the low corner (0.351 pF per output against 0.400 pF at tt) while Gx is at its highest (18.7 uS against 15.6 uS at tt). The 4 pF seed has the same MiM and reads 40.0 degrees by hand and 38.2 on the bench, and its worst of 30 samples was 34.0.

A larger MiM lowers the UGF, but it also lifts the pair's peak, so the gain margin falls with every step and the margin over the crossings rises only until the peak passes 0 dB. On the adopted design at tt the margin at 4 pF rises from 57.8 degrees at 14 um a side to 87.0 at 18 um and drops to 22.7 at 19 um, while the gain margin falls from 5.9 to 1.9 dB. At 1 pF the margin peaks near 12 um (74.8 degrees), the bench's margin is negative from 16 to 21 um, and by hand every side from 16 um up has two closed-loop poles in the right half plane (`studies/cmfb_peaking.txt`). More current or a higher gm/ID in the buffer cascode nb (G), or sinks with more gm for their gate capacitance (Gm2 / Cx), move the pair up instead.

`handmodel.compensation_for_margin` returns the least side on the 0.01 um grid that meets a margin at one corner and load. It tries the sides upwards in steps of 0.5 um to the first that meets the target and bisects it against the one before, and a side whose loop has a pole in the right half plane, open or closed, meets no target. On the 4 pF seed at ff, 4 pF:

| Target (deg) | Side (um) | MiM at tt (pF) | MiM at ff (pF) | Margin (deg) hand / bench |
|---|---|---|---|---|
| 45 | 14.58 | 0.434 | 0.381 | 45.1 / 43.1 |
| 55 | 15.69 | 0.502 | 0.441 | 55.1 / 53.0 |

The 30 mismatch samples took 4.1 degrees off the seed's nominal margin at ff, and extraction takes more. At 1 pF the sizing specifications measured 22.6 degrees between the nominal schematic at the sizing corners and the worst extracted sample. At ff_hot, the sizing corner whose tables `make char-ci` makes, the margin of 82.1 degrees that `specs/gmc_cell_4pf.toml` asks (45 and 37.1 of margin) needs 0.659 pF at tt on the adopted design and 0.713 pF on the seed, past the top of the `c_comp` range (0.5 pF).

#### Limits of the model

- It models the schematic. Layout capacitance on X, nb and the bias nodes is not in it.
- The schematic instances carry no junction areas, yet BSIM4 still gives every drain and source its junction along the gate edge (5 to 6 fF on ka and kb, 7.0 and 8.5 fF on m5, under 1 fF on the sinks and the buffer cascode). The model leaves them out.
- Of BSIM's non-reciprocal capacitances the model keeps only the drain's answer to the gate. The drain's answer to the body and the difference between cdd and cgd are left out. On ngspice's own operating point the whole matrix reads the gain margin 0.15 to 0.32 dB under the model's stamping.
- The tables of ff exist only where `keigm char --corners ff` has run.

## Run times

Full characterisation of the three devices and the passives at the seven locked corners, on the default grids of that day with NMOS lengths to 8 um (175 ngspice sessions, 0.96 GB of tables), run on 2026-12-22 on this machine (8 cores of an AMD EPYC, 23 GiB, Debian 13, ngspice 45) with

    keigm char --device nfet_01v8_lvt,pfet_01v8_lvt,nfet_03v3_nvt,passives --vdd 1.2 --workers N

| Cores | Wall time | Budget of the plan |
|---|---|---|
| 8 (`--workers 8`) | 77 s | 5 min |
| 2 (`taskset -c 0,1`, `--workers 2`) | 264 s | 20 min |

`make char-ci`, the full grid of the three devices and the passives at tt, ss_cold and ff_hot, took 48 s in `.ci/run` on a clean clone on the same machine and day, against the plan's budget of 1 minute on 8 cores. In its earlier form on the adopted lengths and widths alone it took 15 s. The machine ran nothing else during the two full runs. The worker that brings the last width of a table merges, compresses and plots it while the others sweep on. This is a benchmark run, not a timed test.
