* behavioural gmc_cell whose only noise sources are resistors of known value
* gain, noise_in_r, noise_out_r, noise_shaped_r and noise_shaped_hz are set by the test; the outputs are ideal
* noise_in_r sits in series with the input sense and carries no current, so it adds sqrt(4kTR) to the input
* noise_shaped_r does the same through a pole at noise_shaped_hz, and noise_out_r adds its noise after the gain
.subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA
rin VINP sensep {noise_in_r}
ediff sense 0 sensep VINN 1
rshaped shaped 0 {noise_shaped_r}
cshaped shaped 0 {1/(2*3.14159265358979*noise_shaped_r*noise_shaped_hz)}
rout after 0 {noise_out_r}
bsum vod 0 v={gain}*(v(sense) + v(shaped)) + v(after)
eop VOUTP VCM vod 0 0.5
eon VOUTN VCM vod 0 -0.5
ibias VDDA VSSA 30u
.ends gmc_cell
