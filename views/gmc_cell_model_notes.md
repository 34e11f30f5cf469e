The Verilog-A model `views/gmc_cell.va` holds the differential transconductance with a tanh limit over its linear input range, the output resistance and capacitance of each output, one non-dominant pole, the CMFB loop as one transconductance with one pole acting on the outputs' common-mode current, the input offset as a parameter and a constant supply current. `keigm views` measures its parameters on the schematic netlist at tt, ss_cold and ff_hot, and `keigm/checks/model_match.py` holds it to the transistors on the `diff_loop` and `op` benches within 1 dB of DC gain, 10 % of UGF, 5 degrees of phase margin, 10 mV of output common mode and 5 % of supply current.

The model leaves out:

- noise,
- the output swing, since the outputs are not clipped and the gain does not fall at large swing,
- slewing past the tanh limit, and any common-mode slewing,
- mismatch beyond the fixed offset parameter, so it has no random offset, common-mode error or CMRR from mismatch,
- the supply, since its PSRR is infinite, its current does not follow VDDA and it has no start-up or false operating point,
- the input common-mode range and common-mode input capacitance,
- temperature within a corner, and any corner between the three it was measured at,
- the doublet of the transconductance, which leaves its UGF 1 to 2 % under the transistors',
- the layout parasitics, since its parameters come from the schematic.

The CMFB loop is fitted at 1 pF per output and holds only near that load. Its two poles are fitted to the transistors' first unity crossing; the pole pair of X, nb and the outputs near 10 MHz, which on the schematic at tt lifts the loop through 0 dB again at 10.8 MHz with 13 degrees of margin there (the cmfb_loop deck of keigm.views.model at tt, run on 2026-12-23 at 08:20 UTC), is left out, so the model's common mode settles where the transistors' rings. The sense pins' capacitance is lumped into the output capacitance, so the model assumes the sense pins are tied to the outputs, and the output signal current returns through VSSA.
