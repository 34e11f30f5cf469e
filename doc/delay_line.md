# delay_line

`delay_line` is the fully differential delay line of chapter 4 of the thesis (sections 4.7 to 4.10), six sections of the signed-off `gmc_cell` in series, each summing its input and the opposite output on the cell's gates through MiM capacitors. Its specification is `signoff/delay_line.limits.toml`. So far this note covers the first element of the line, the DC path from each gate to the opposite output, and one section built around it (under One section).

Unless a figure names another run, the figures of the DC path element come from `studies/dc_path.py` at commit a5a3b51, started 2026-12-23 13:27 UTC, whose output is `studies/dc_path.txt` (schematic, nominal unless mismatch samples are named, one ngspice at a time).

## DC path element

### Circuit

The element is two equal LVT PMOS in anti-series, with both gates and the shared n-well tied to their common node `mid`. It has no terminal other than its two ends, A (the section's gate) and B (the opposite output), and it draws no bias current.

| Devices | Role | Size (W / L, um) |
|---|---|---|
| xma | half from A to the midpoint, gate, source side and well at `mid` | 0.42 / 12 |
| xmb | half from B to the midpoint, the mirror image of xma | 0.42 / 12 |

The netlist is rendered by `keigm netlist` from `keigm/topology/dc_path.spice.j2` and `design/delay_line/dc_path.toml`, as a second topology beside the folded cascode. We chose a template over a plain subcircuit file because the sizes are then checked against the kit's bins by the same code as the cell's, both halves read the one size `mr` so that the file cannot make them differ, and the layout and LVS of the line will start from the same rendered netlist. Both devices are the kit's `sky130_fd_pr__pfet_01v8_lvt`, instantiated as the cell instantiates them, without `m=`.

Every voltage of both devices is taken from the midpoint, so the element's current depends on V_B - V_A alone, and swapping A and B maps the element onto itself. The current is therefore an odd function of the voltage across it. Only the junction of the n-well to the substrate refers the element to ground, and the study adds it as a diode of the kit (under Leakage).

The drawn element will be one P+ strip (A, gate, midpoint, gate, B) in an n-well of the minimum width, with the well tap butted to the midpoint diffusion. Until the layout exists, `keigm.dc_path.well` takes the well as 0.84 um by 26.2 um (22.0 um2, 54.0 um of perimeter).

### Resistance by hand

With gate, well and source at the midpoint, each half conducts I_F (1 - exp(-Vds/UT)) in weak inversion, where I_F is its current at Vgs = 0 once Vds passes a few UT. At zero bias each half is therefore UT / I_F, and the element R = 2 UT / I_F. The current I_F is read from the LVT PMOS table of `make char-ci` at Vgs = 0 and |Vds| = 0.15 V.

| Corner | UT (mV) | I_F (pA) | R by hand (GOhm) | R on the bench (GOhm) |
|---|---|---|---|---|
| tt | 25.86 | 0.131 | 395 | 379 |
| ff_hot | 30.86 | 52.1 | 1.18 | 1.13 |
| ss_cold | 20.09 | 4.6e-6 | 8.7e6 | 5450 |

At tt and ff_hot the bench lies 4 % and 5 % under the hand value. At ss_cold the channel no longer sets R. With 0.1 V across the element, the blocking half's channel carries 0.0044 fA there and its drain junction 9.5 fA, against 8.4 fA at ff_hot, so this junction current of the model hardly moves with temperature and holds R near 5 TOhm at both cold corners and at sf. `tests/test_dc_path.py` holds the bench's R at ff_hot to the hand value within 20 %, on a table that the test characterises at the element's own size.

R is least where I_F is largest, at the fast corner at 85 °C. At ss, also at 85 °C, the slow devices give 109 times more. The kit's fs section moves the LVT PMOS threshold further than ff does (0.155 against 0.09 times the corner factor), so fs at 27 °C gives 5.5 GOhm, less than any corner but ff_hot.

### Choice of length

Both ends of the window grow with L. R grows as L, and the well that leaks into the midpoint grows with the strip, so leakage times R grows nearly as L squared. With W at the kit's minimum we stepped L at ff_hot.

| L (um) | R (GOhm) | well (pA) | leakage x R (mV) |
|---|---|---|---|
| 10 | 0.923 | 0.627 | 0.579 |
| 11 | 1.027 | 0.682 | 0.700 |
| 12 | 1.130 | 0.737 | 0.833 |
| 13 | 1.234 | 0.792 | 0.977 |
| 14 | 1.338 | 0.847 | 1.13 |

R passes 1 GOhm from L near 10.7 um, and leakage times R passes 1 mV near 13.2 um. We took L = 12 um, which leaves 13 % on R and 17 % on leakage times R.

On 30 mismatch samples (the kit's mismatch sections, seeds 1 to 30) R at ff_hot spans 0.964 to 1.305 GOhm, with a sigma of 7.0 % of its mean. By hand the threshold mismatch of a half (10.9 mV um over the square root of 0.42 x 12 um2, 4.9 mV) moves its R by about 10 % at gm/ID of 20 /V, and the element by about 7 %. The least sample lies 3.6 % under 1 GOhm, and the greatest leakage times R is 0.962 mV. At ss the samples span 102 to 146 GOhm (sigma 8.2 %).

Held on all 30 samples, R would need L of at least 12.5 um and leakage times R at most 12.3 um, so with this well no length holds both ends on every sample. The window itself is judged at the nominal point, where L = 12 um holds it. A shorter well perimeter is the lever (under Outside the window).

### Leakage

The midpoint carries the n-well, whose junction to the substrate is reverse biased by about 0.5 V. The study models it with the combined kit's n-well diode (`sky130_fd_pr__model__parasitic__diode_pd2nw`), whose current parameters are those of the kit's substrate to n-well parasitic. Its current at 85 °C is 0.737 pA. By hand, js A + jsw P is 3.6e-16 A at 27 °C, where ngspice takes the model's nominal temperature, and the model's law with Eg of 1.17 eV and xti of 5.2 raises it about 2080 times at 85 °C, to 0.745 pA.

A, the section's gate, has no DC path other than the element. At DC the half on the gate side carries no current, so A sits at the midpoint, and the half on the output side carries the whole well current. The gate therefore sits leakage times R/2 under the output. The offset deck of the study simulates exactly this (B held at 0.5 V, A left to the element) and reads 0.414 mV at ff_hot against 0.416 mV from the product, which the test holds within 5 %. The window's figure, leakage times the whole R, is twice the offset and so errs on the safe side.

The P+ junctions of the two halves lie in the well at the midpoint, so at DC the gate's own junction is at zero bias and leaks nothing.

### Figures per corner

`benches/dc_path.sp` holds A at 0.5 V and drives B. R comes from a ±1 mV step. The harmonic and rectified currents come from one period of a ±0.125 V sine swept as a phase in 64 DC points, which are the Fourier coefficients of the element's quasi-static current. The rectified current is the change of the mean current from its value without drive. The bench sets gmin and abstol to 1e-18 because ngspice's defaults put 1 TOhm across every junction of the element and accept a Newton step within 1 pA, both of the order of the element itself.

| Corner | R (GOhm) | fundamental (pA) | hd3 (pA) | hd5 (pA) | rectified (pA) | well (pA) | leakage x R (mV) | gate offset (mV) | tau with 1.15 pF (ms) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 379 | 0.164 | 0.0332 | 0.0096 | 1.6e-6 | 2.2e-4 | 0.084 | 0.046 | 436 |
| ss | 123 | 0.572 | 0.102 | 0.024 | -2.3e-6 | 0.737 | 91 | 28.4 | 142 |
| ss_cold | 5450 | 0.0116 | 0.0022 | 0.0006 | 2.4e-6 | under 1e-6 | 0.003 | 0.067 | 6267 |
| ff | 3433 | 0.0172 | 0.0036 | 0.0011 | 1.3e-6 | under 1e-6 | 0.002 | 0.028 | 3948 |
| ff_hot | 1.13 | 59.9 | 11.2 | 2.66 | -5.7e-7 | 0.737 | 0.833 | 0.414 | 1.3 |
| sf | 5740 | 0.0128 | 0.0020 | 0.0004 | 2.2e-6 | 2.2e-4 | 1.27 | 0.672 | 6600 |
| fs | 5.52 | 11.2 | 2.27 | 0.64 | 2.5e-6 | 2.2e-4 | 0.001 | 0.0007 | 6.3 |

The rectified current lies at the solver's floor of a few 1e-18 A at every corner, six or more orders under the fundamental. With the well junction added to the element the bench reads at most 3.1e-5 pA, because the well's current divides between the halves almost evenly over the swing. At the cold corners the well current lies under the solver's floor, so those two entries are bounds.

The window of finding D1 holds. R is 123 GOhm at ss and 1.13 GOhm at ff_hot, at least 1 GOhm at both, and leakage times R at ff_hot is 0.833 mV, under 1 mV.

### Distortion by hand

The element's harmonic current returns through C_f, so each section's output carries i3 / (2 pi 3f C_f). At ff_hot, 100 kHz and C_f = 0.5 pF, 11.2 pA gives 11.8 uV against 125 mV, -80.5 dB per section, and the fifth harmonic lies at -97 dB. Six sections in phase add 15.6 dB, so the DC paths give about -65 dB over the line against the -54 dB row. At every other corner the element's harmonic currents are about five times smaller or less.

### Outside the window

- Leakage times R is far larger at ss than at ff_hot, 91 mV, and the gate sits 28.4 mV under the output. Both corners run at 85 °C with the same well leakage, but R at ss is 109 times higher. The two gates of a section carry nearly the same shift, which the pair rejects as common mode, and only the difference between the two elements' leakage and R reaches the section's differential output. No offset passes to the next section, because C_in blocks DC. The window names ff_hot alone, and an element whose R tracks process (a bias branch of our own) would be needed to bring ss under 1 mV.
- At sf leakage times R is 1.27 mV (gate offset 0.67 mV), because the junction floor holds R near 5.7 TOhm at 27 °C.
- The gate's time constant is 1.3 ms at ff_hot but 0.44 s at tt and several seconds at the cold corners. A supply ramp would leave the line unsettled for seconds, so the line needs the power-up switch across each DC path that the architecture names, and its start-up row must state that.
- The well's size is an estimate until the element is drawn, and its perimeter carries about three quarters of the leakage. A folded element (each half as two series devices of half the length, in two strips side by side in one well) would cut the perimeter from 54 um to about 31 um and the leakage by about a third by hand, which would let one length hold both ends on the mismatch samples.

## One section

### Circuit

A section is one `gmc_cell` with a MiM capacitor from the section input to each gate (C_in), a MiM capacitor from the opposite output to each gate (C_f), and a DC path element across each C_f. CMSENSEP and CMSENSEN are tied to the section's own outputs. It is the subcircuit `section INP INN OUTP OUTN VCM VDDA VSSA`, rendered by `keigm netlist` from `keigm/topology/section.spice.j2` and `design/delay_line/section.toml`, and it instantiates the cell and the element as subcircuits by name, so a deck includes their netlists beside it (`keigm.section.render` joins the three). The section holds no ideal element and no `m=`.

| Instance | Device | From, to | Size |
|---|---|---|---|
| xcell | `gmc_cell` | gates gp and gn, outputs OUTP and OUTN, which also drive CMSENSEP and CMSENSEN | adopted sizes |
| xcinp, xcinn | `cap_mim_m3_1` (C_in) | INP to gp, INN to gn | 15.66 x 15.66 um, 0.500 pF at tt |
| xcfp, xcfn | `cap_mim_m3_1` (C_f) | OUTN to gp, OUTP to gn | 15.66 x 15.66 um, 0.500 pF at tt |
| xdcp, xdcn | `dc_path` | gp to OUTN, gn to OUTP | as under DC path element |

Each MiM has its driven node (input or output) on its first terminal and the gate on its second. The kit's model holds no plate parasitic, so the layout must put the bottom plate, whose capacitance to the substrate is the larger, on the driven side. C_in = C_f, so the section's gain is one and VOUTP is in phase with INP.

### Benches

Both benches drive the section about VCM and load it with a second section, whose outputs carry the last section's 1 pF each. The decks are built by `keigm.section.deck` from the corner of `signoff/delay_line.limits.toml` (ss is 1.08 V, 85 °C, high R and high C).

- `benches/section_ac.sp` prints the gain and the group delay at 100 kHz (phase slope over two points 1 % apart), the -3 dB frequency above 100 kHz and the high-pass corner below it, from 0.01 Hz to 1 GHz at 100 points a decade.
- `benches/section_thd.sp` runs a 100 kHz sine for three settling periods and then records four periods on a uniform grid of 1000 steps a period (`linearize`). `keigm.section.thd` takes a coherent DFT of the differential output over the whole periods and sums harmonics 2 to 16. A record off the uniform grid or not spanning a whole number of periods is refused. The input amplitude is set from the .ac gain at the same corner and VCM for 0.5 Vppd at the output.

The transient starts from the DC operating point, where every capacitor is open, so each gate starts at its DC level behind its DC path. That path's time constant is milliseconds at ff_hot and seconds at the cold corners, so no run of this length settles it otherwise, and the three settling periods only let the section's own pole and the CMFB settle. Both benches set gmin to 1e-18 because ngspice's default 1e-12 S across each junction of the DC path element would stand in parallel with its tens to hundreds of GOhm and move the high-pass corner. The THD bench runs with reltol 1e-6 and Gear integration, and a run at 2000 steps a period moved the THD at ss by 0.01 dB.

### Hand model

`keigm.section.hand` takes gm, the output capacitance C_dev, the gate capacitance C_gate and the non-dominant pole fp2 of the cell from the Verilog-A model's parameters. C_gate is twice the model's `cin`, which lies between the two gates. For tt, ss_cold and ff_hot these come from `views/gmc_cell_params.spice`. That file holds no ss, so at ss the study measures them with the same decks (`keigm.views.model.measure` on the schematic). The MiM values come from a one-device deck at each corner and R_dc from `benches/dc_path.sp`.

- beta = C_f / (C_in + C_f + C_gate).
- The load per output is C_dev + C_f (C_in + C_gate) / C_T + C_in. The architecture counts the next section's C_in as C_in (C_f + C_gate) / C_T, which holds only above the next section's pole. Below it the next gate is held by its own loop, so its C_in loads the output whole, 0.23 pF more at tt.
- tau = load / (beta gm) and the section pole is 1 / (2 pi tau).
- The high-pass corner is 1 / (2 pi R_dc C_f) and the gain C_in / C_f.

The gain at 100 kHz, the group delay at 100 kHz and the -3 dB frequency come from the nodal equations of the two sections' half circuits, with the cell's gm and its pole fp2 and R_dc across each C_f. Three terms set the delay at 100 kHz. These are tau, C_f / gm from the right-half-plane zero of the current that C_f feeds forward from the gate to the output (3.1 ns at tt), and f_hp / (2 pi f^2) from the high-pass corner, which is 5.1 ns at ff_hot where f_hp is 320 Hz and nothing at the other corners. The -3 dB frequency lies well above the section pole, 15.7 against 10.1 MHz at tt, because the zero lifts the magnitude and the pole fp2 peaks the loop slightly.

`tests/test_section.py` holds the gain, the delay and the -3 dB frequency at tt against the .ac bench within 10 %, and shows that a hand model with gm or C_dev or C_f off by a factor of 2 misses. A missing, garbled or implausible log or parameter fails.

The figures below come from `studies/section.py` at commit fd0cd9e, started 2026-12-23 14:55 UTC, whose output is `studies/section.txt` (schematic, nominal devices).

| Quantity | Hand, tt | .ac, tt | Hand, ss | .ac, ss |
|---|---|---|---|---|
| gm, cell (uS) | 161.5 | | 138.4 | |
| C_dev, cell (fF) | 384.7 | | 434.0 | |
| C_gate (fF) | 97.5 | | 94.1 | |
| C_in = C_f (pF) | 0.4999 | | 0.5641 | |
| R_dc (GOhm) | 378.9 | | 123.4 | |
| beta | 0.456 | | 0.462 | |
| load per output (pF) | 1.157 | | 1.302 | |
| tau (ns) | 15.72 | | 20.38 | |
| section pole (MHz) | 10.12 | | 7.81 | |
| gain at 100 kHz (dB) | -0.001 | -0.018 | -0.001 | -0.029 |
| group delay at 100 kHz (ns) | 18.83 | 18.79 | 24.48 | 24.44 |
| -3 dB frequency (MHz) | 15.73 | 15.84 | 11.42 | 11.51 |
| high-pass corner (Hz) | 0.840 | 0.838 | 2.29 | 2.28 |

At ss_cold and ff_hot the same comparison holds within 10 % too (delay 22.85 against 22.80 ns and 20.38 against 19.93 ns). At ff_hot the delay held only once R_dc entered the nodal equations, because its high-pass share is a quarter of the whole there. Over six sections that share is 31 ns at 100 kHz and 0.3 ns at 1 MHz, so the `line_delay_low` row at 1 MHz hardly sees it. The outputs and gates sit within 0.05 mV of VCM at every corner of the run, with no offset in a nominal netlist.

Our tau is shorter than the architecture's column (17.6 ns at tt), because the Verilog-A parameters come from the schematic (C_dev 0.385 pF and gm 161.5 uS), while the column took C_dev of 0.89 pF from the extracted UGF and gm of 189 uS. The extracted cell will bring the delay back towards that column.

### Distortion

| Run | VCM (V) | Out (Vppd) | THD (dB) | HD3 (dB) |
|---|---|---|---|---|
| tt, 100 kHz | 0.50 | 0.500 | -92.87 | -93.06 |
| ss, 100 kHz | 0.50 | 0.500 | -69.91 | -69.98 |
| ss, 100 kHz, centre of the assumed window | 0.53 | 0.499 | -64.21 | -64.27 |
| ss, 100 kHz | 0.46 | 0.500 | -73.18 | -73.23 |
| ss, 100 kHz | 0.50 | 0.400 | -75.82 | -75.88 |
| ss, 100 kHz | 0.50 | 0.599 | -64.61 | -64.69 |
| tt, 1 MHz | 0.50 | 0.497 | -70.83 | -70.83 |
| ss, 1 MHz | 0.50 | 0.494 | -65.35 | -65.36 |

At 0.5 Vppd and VCM = 0.5 V, one section at ss gives -69.91 dB, which misses the -70 dB aim of finding D3 by 0.09 dB. Moving VCM up to 0.53 V, as D3 proposed, makes it worse, -64.21 dB. Over the full sweep at ss (0.44 to 0.55 V in the study) THD is best near 0.46 V, at -73.18 dB, and worsens by about 2 dB for every 10 mV above 0.5 V. The third harmonic carries all of it, and the second lies under -134 dB at every point of the sweep, as a symmetric nominal circuit gives. At the other corners one section lies between -76.93 dB (ff_hot) and -109.15 dB (ff).

The least Vds - Vdsat over one period at ss shows why. At VCM = 0.5 V the PMOS cascodes xm5 and xm6 keep 0.052 V at the top of the swing, 0.022 V at 0.53 V and 0.091 V at 0.46 V, while the NMOS cascodes xm7 and xm8 read -0.009, 0.021 and -0.048 V at the bottom. THD follows the PMOS cascodes and not the NMOS ones, in line with the cell's note that the PMOS side sets the output resistance. At ss the top edge binds, not the low edge of 0.394 V that D3 assumed, so the centre of the window for distortion lies below 0.5 V, not at 0.53 V.

Six sections in phase add 15.6 dB, which puts the line near -54.4 dB at ss against the -54 dB row of `line_thd`, with no margin. At VCM = 0.46 V it would be near -57.6 dB. We have not moved VCM, because the cell's rows were signed off at 0.5 V and would have to run again at any other value. At 1 MHz the distortion rises by only 4.6 dB at ss, not by the 30 dB that the architecture expected from the loop, because the output stack and not the error at the pair sets it. Six such sections give about -49.8 dB against the -50 dB stretch row `line_thd_1meg`.

### Open

- The THD aim of -70 dB per section misses by 0.09 dB at ss and VCM = 0.5 V, and VCM = 0.53 V misses by 5.8 dB. The levers are more headroom for the PMOS cascodes at ss (their bias `bpc` or their size), or VCM near 0.46 V with the cell's rows run again there. Neither has been tried.
- Every figure is from the schematic without mismatch. The extracted cell has more output capacitance, and mismatch adds second-order distortion, which the nominal netlist cannot show.
- The output common mode moves by about 0.2 mV at ss under the 0.5 Vppd sine, far inside the 5 mV `line_cm_shift` row. The capacitive sense is not yet in.
