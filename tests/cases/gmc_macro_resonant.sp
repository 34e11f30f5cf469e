* behavioural gmc_cell whose CMFB path carries a pole pair, for the crossings of the CMFB loop
* as gmc_macro.sp, with the sensed common mode through 1 / (1 + s R C + s^2 L C): f0 10 MHz, Q 4
.subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA
ediff d 0 VINP VINN 1
rpole d df 1k
cpole df 0 {1/(2*3.14159265*1k*30meg)}
gp 0 VOUTP df 0 50u
gn VOUTN 0 df 0 50u
rop VOUTP cmref 1meg
ron VOUTN cmref 1meg
vref cmref VCM 3m
bcm cm 0 v=(v(CMSENSEP)+v(CMSENSEN))/2
rq cm cq {q_r}
lq cq cl {q_l}
cq cl 0 {q_c}
ecm cmq 0 cl 0 1
gcp VOUTP 0 cmq VCM 20u
gcn VOUTN 0 cmq VCM 20u
ibias VDDA VSSA 30u
.param q_c=1n q_l={1/((2*3.14159265*10meg)**2*1n)} q_r={sqrt(q_l/q_c)/4}
.ends gmc_cell
