* vref_core: current-mode (Banba) core, instances only: the mirror, the PNP array, the resistor array, the trim and the auxiliary passives
.subckt vref_core VDD VSS GP TA TB VBE VBER VREF IBA TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xmirror VDD VSS GP VBE nb VREF VBER IBA vref_mirror
xbjt VBE e2 VBER VSS vref_bjt
xres VBE TA nb TB t0 VREF VSS vref_res
xtrim t0 e2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS vref_trim
xaux VBE TA nb TB VBER VSS vref_aux
.ends vref_core
