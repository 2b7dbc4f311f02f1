* vref_core: current-mode (Banba) core, instances only: the mirror, the PNP array, the resistor array, the two trims and the auxiliary passives
.subckt vref_core VDD VSS GP TA TB VBE VBER VREF IBA TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 OTRIM5
xmirror VDD VSS GP VBE nb VREF VBER IBA vref_mirror
xbjt VBE e2 VBER VSS vref_bjt
xres VBE TA nb TB t0 VREF r3e VSS vref_res
xtrim t0 e2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS vref_trim
xotrim r3e VSS OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 OTRIM5 VDD vref_otrim
xaux VBE TA nb TB VBER VSS vref_aux
.ends vref_core
