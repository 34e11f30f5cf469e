* section: one delay-line section, gmc_cell with C_in and C_f on each gate and the DC path across each C_f
{{ generated }}
.subckt section INP INN OUTP OUTN VCM VDDA VSSA
xcell gp gn OUTP OUTN OUTP OUTN VCM VDDA VSSA gmc_cell

* input coupling, the driven plate on the input
{{ cap("xcinp", "INP gp", "cap_mim_m3_1", "cin") }}
{{ cap("xcinn", "INN gn", "cap_mim_m3_1", "cin") }}

* feedback from the opposite output, VOUTP being in phase with VINP
{{ cap("xcfp", "OUTN gp", "cap_mim_m3_1", "cf") }}
{{ cap("xcfn", "OUTP gn", "cap_mim_m3_1", "cf") }}

* DC path across each C_f
xdcp gp OUTN dc_path
xdcn gn OUTP dc_path
.ends section
