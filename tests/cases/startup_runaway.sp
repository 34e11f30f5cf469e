* behavioural gmc_cell with a node that runs away at 15 us, so that ngspice stops the transient early
.subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA
gsupply VDDA VSSA VDDA VSSA 25u
eoutp VOUTP 0 VCM 0 1
eoutn VOUTN 0 VCM 0 1
brunaway 0 runaway i=1m*v(runaway)*v(runaway) + 1m*(time > 15u)
rrunaway runaway 0 1k
crunaway runaway 0 1p
.ends gmc_cell
