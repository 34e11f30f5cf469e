* gmc_cell: folded-cascode transconductor with native input pair and folded CMFB amplifier
{{ generated }}
.subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA
* INPUT PAIR AND TAIL
{{ mos("xm1", "fp VINP tail VSSA", "nfet_03v3_nvt", "m1") }}
{{ mos("xm2", "fn VINN tail VSSA", "nfet_03v3_nvt", "m2") }}
{{ mos("xmt", "tail nbt VSSA VSSA", "nfet_01v8_lvt", "mt") }}
* FOLDING SOURCES AND CASCODES
{{ mos("xm3", "fp bp VDDA VDDA", "pfet_01v8_lvt", "m3") }}
{{ mos("xm4", "fn bp VDDA VDDA", "pfet_01v8_lvt", "m4") }}
{{ mos("xm5", "VOUTN bpc fp VDDA", "pfet_01v8_lvt", "m5") }}
{{ mos("xm6", "VOUTP bpc fn VDDA", "pfet_01v8_lvt", "m6") }}
{{ mos("xm7", "VOUTN bnc sn VSSA", "nfet_01v8_lvt", "m7") }}
{{ mos("xm8", "VOUTP bnc sp VSSA", "nfet_01v8_lvt", "m8") }}
{{ mos("xm9", "sn x VSSA VSSA", "nfet_01v8_lvt", "m9") }}
{{ mos("xm10", "sp x VSSA VSSA", "nfet_01v8_lvt", "m10") }}
* CONSTANT-GM CORE
{{ mos("xmb1", "nbt nbt VSSA VSSA", "nfet_01v8_lvt", "mb1") }}
{{ mos("xmb2", "bp nbt rs VSSA", "nfet_01v8_lvt", "mb2") }}
{{ res("xrb", "rs VSSA VSSA", "res_high_po_0p35", "rb") }}
{{ mos("xmp1", "nbt bp VDDA VDDA", "pfet_01v8_lvt", "mp1") }}
{{ mos("xmp2", "bp bp VDDA VDDA", "pfet_01v8_lvt", "mp2") }}
* CASCODE BIAS BRANCHES
{{ mos("xmpn", "bnc bp VDDA VDDA", "pfet_01v8_lvt", "mpn") }}
{{ mos("xmnc", "bnc bnc VSSA VSSA", "nfet_01v8_lvt", "mnc") }}
{{ mos("xmnp", "bpc nbt VSSA VSSA", "nfet_01v8_lvt", "mnp") }}
{{ mos("xmpc", "bpc bpc VDDA VDDA", "pfet_01v8_lvt", "mpc") }}
* START-UP
{{ mos("xms1", "bp su VSSA VSSA", "nfet_01v8_lvt", "ms1") }}
{{ mos("xms2", "su VSSA VDDA VDDA", "pfet_01v8_lvt", "ms2") }}
{{ mos("xms3", "su nbt VSSA VSSA", "nfet_01v8_lvt", "ms3") }}
* CMFB DIFFERENTIAL-DIFFERENCE PAIRS
{{ mos("xca1", "ca CMSENSEP ta1 VSSA", "nfet_03v3_nvt", "ca1") }}
{{ mos("xca2", "cb VCM ta2 VSSA", "nfet_03v3_nvt", "ca2") }}
{{ mos("xcb1", "ca CMSENSEN tb1 VSSA", "nfet_03v3_nvt", "cb1") }}
{{ mos("xcb2", "cb VCM tb2 VSSA", "nfet_03v3_nvt", "cb2") }}
{{ res("xrda", "ta1 ta2 VSSA", "res_xhigh_po_0p35", "rda") }}
{{ res("xrdb", "tb1 tb2 VSSA", "res_xhigh_po_0p35", "rdb") }}
{{ mos("xta1", "ta1 nbt VSSA VSSA", "nfet_01v8_lvt", "ta1") }}
{{ mos("xta2", "ta2 nbt VSSA VSSA", "nfet_01v8_lvt", "ta2") }}
{{ mos("xtb1", "tb1 nbt VSSA VSSA", "nfet_01v8_lvt", "tb1") }}
{{ mos("xtb2", "tb2 nbt VSSA VSSA", "nfet_01v8_lvt", "tb2") }}
* CMFB FOLDED BRANCH, X MIRRORED FROM XD
{{ mos("xla", "ca bp VDDA VDDA", "pfet_01v8_lvt", "la") }}
{{ mos("xlb", "cb bp VDDA VDDA", "pfet_01v8_lvt", "lb") }}
{{ mos("xka", "xd bpc ca VDDA", "pfet_01v8_lvt", "ka") }}
{{ mos("xkb", "x bpc cb VDDA", "pfet_01v8_lvt", "kb") }}
{{ mos("xna", "xd bnc na VSSA", "nfet_01v8_lvt", "na") }}
{{ mos("xnb", "x bnc nb VSSA", "nfet_01v8_lvt", "nb") }}
{{ mos("xsa", "na xd VSSA VSSA", "nfet_01v8_lvt", "sa") }}
{{ mos("xsb", "nb xd VSSA VSSA", "nfet_01v8_lvt", "sb") }}
* CMFB COMPENSATION
{{ cap("xcca", "VOUTP nb", "cap_mim_m3_1", "cca") }}
{{ cap("xccb", "VOUTN nb", "cap_mim_m3_1", "ccb") }}
.ends gmc_cell
