* top level: instances only
.include vref_core.spice
.include vref_mid.spice
.subckt vref_top VDD VSS VREF
xmid VDD VSS VREF ext vref_mid $ middle level
xamp VDD VSS VREF vref_amp w=2 ; amplifier, w=2 for its reason
xres VREF VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=10
.ends vref_top
