* behavioural gmc_cell whose differential output saturates as a tanh around VCM
* gain and vsat are set by the test: vod = vsat tanh(gain vid/vsat), so the incremental gain is gain (1 - (vod/vsat)^2)
.subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA
bop VOUTP VCM v={vsat/2}*tanh({gain/vsat}*(v(VINP) - v(VINN)))
bon VOUTN VCM v={-vsat/2}*tanh({gain/vsat}*(v(VINP) - v(VINN)))
ibias VDDA VSSA 30u
.ends gmc_cell
