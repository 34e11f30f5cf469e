# delay_line

`delay_line` is the fully differential delay line of chapter 4 of the thesis (sections 4.7 to 4.10), six sections of the signed-off `gmc_cell` in series, each summing its input and the opposite output on the cell's gates through MiM capacitors. Its specification is `signoff/delay_line.limits.toml`. So far this note covers the first element of the line, the DC path from each gate to the opposite output.

Unless a figure names another run, the figures of this note come from `studies/dc_path.py` at commit a5a3b51, started 2026-12-23 13:27 UTC, whose output is `studies/dc_path.txt` (schematic, nominal unless mismatch samples are named, one ngspice at a time).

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
