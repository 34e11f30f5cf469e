* gmc_cell: ports only, for the datasheet tests
.subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA
.ends gmc_cell
