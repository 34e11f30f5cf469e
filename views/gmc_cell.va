// gmc_cell: behavioural model of the fully differential transconductor with CMFB
`include "disciplines.vams"
`include "constants.vams"

module gmc_cell(VINP, VINN, VOUTP, VOUTN, CMSENSEP, CMSENSEN, VCM, VDDA, VSSA);
    inout VINP, VINN, VOUTP, VOUTN, CMSENSEP, CMSENSEN, VCM, VDDA, VSSA;
    electrical VINP, VINN, VOUTP, VOUTN, CMSENSEP, CMSENSEN, VCM, VDDA, VSSA;
    electrical pole;  // limited input, after the non-dominant pole
    electrical cmfb;  // CMFB correction, volts across rcm

    // differential path
    parameter real gm = 100e-6 from (0:inf);     // per side, S
    parameter real vlin = 0.04 from (0:inf);     // linear input range: the tanh argument is vid / vlin, V
    parameter real voff = 0.0;                   // input offset, V
    parameter real fp2 = 100e6 from (0:inf);     // non-dominant pole, Hz
    parameter real rout = 1e6 from (0:inf);      // differential output resistance per side, ohm
    parameter real cout = 100e-15 from [0:inf);  // output capacitance per side, F
    parameter real cin = 100e-15 from [0:inf);   // capacitance between VINP and VINN, F

    // common-mode loop
    parameter real gcm = 100e-6 from (0:inf);    // CMFB transconductance per side, S
    parameter real rcm = 1e6 from (0:inf);       // common-mode output resistance per side, ohm
    parameter real fcm = 10e6 from (0:inf);      // CMFB amplifier pole, Hz
    parameter real vcmo = 0.0;                   // output common mode less VCM, V

    // supply
    parameter real idd = 50e-6 from [0:inf);     // supply current, A

    real vid, imax, vdiff, vcom;

    analog begin
        // INPUT STAGE
        imax = gm * vlin / 2;  // output current limit per side
        vid = V(VINP, VINN) - voff;
        I(VINP, VINN) <+ ddt(cin * V(VINP, VINN));

        // tanh limit, then one pole; both internal nodes have unit conductance
        I(pole) <+ V(pole) - tanh(vid / vlin);
        I(pole) <+ ddt(V(pole) / (2 * `M_PI * fp2));

        // CMFB amplifier with one pole
        I(cmfb) <+ V(cmfb) - gcm * rcm * ((V(CMSENSEP) + V(CMSENSEN)) / 2 - V(VCM) - vcmo);
        I(cmfb) <+ ddt(V(cmfb) / (2 * `M_PI * fcm));

        // OUTPUTS
        vdiff = V(VOUTP, VOUTN);
        vcom = (V(VOUTP) + V(VOUTN)) / 2 - V(VCM) - vcmo;
        I(VOUTP, VSSA) <+ -imax * V(pole) + vdiff / (2 * rout) + (vcom + V(cmfb)) / rcm;
        I(VOUTN, VSSA) <+ imax * V(pole) - vdiff / (2 * rout) + (vcom + V(cmfb)) / rcm;
        I(VOUTP, VSSA) <+ ddt(cout * V(VOUTP, VSSA));
        I(VOUTN, VSSA) <+ ddt(cout * V(VOUTN, VSSA));

        // SUPPLY
        I(VDDA, VSSA) <+ idd;
    end
endmodule
