* vref_top: the whole reference, instances only; the output trim's pins OTRIM0..5 follow the specified ones, with estimated wire loads on the nets that no drawn leaf reaches
.subckt vref_top VDD VSS VREF TPIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TM0 TM1 OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 OTRIM5
xcore VDD VSS gp ta tb vbe vber VREF iba TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 OTRIM5 vref_core
xpair d1 d2 s tb ta s vref_pair
xamp VDD VSS tb ta gp iba d1 d2 s vref_amp
xcurv VDD VSS VREF ptat en su psns vref_curv
xstart VDD VSS gp vbe su psns iba vref_start
xmux VDD VSS TM0 TM1 ptat vber VREF TPIN en vref_tmux

* estimated wire loads on the nets that no drawn leaf reaches; the drawn leaves'
* nets take their capacitance from the extraction
cwgp gp VSS 40f
cwiba iba VSS 20f
cwptat ptat VSS 20f
cwen en VSS 20f
cwsu su VSS 10f
cwpsns psns VSS 10f
.ends vref_top
