* docs_leaf: a made-up leaf with one device of each kind and a subcircuit used twice
.subckt docs_leaf A B VDD VSS
xn A B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.5 as=0.5 pd=5 ps=5 ; 2 + 1
xp A B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=2 m=3 ad=0.2 as=0.3 pd=3 ps=3 ; (1 + 0.5) x 3
xr A B VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10 ; 1.41 x 14.4
xc A B sky130_fd_pr__cap_mim_m3_1 w=10 l=5
xq VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
xs1 A B VSS docs_sub
xs2 A B VSS docs_sub m=2
cw A VSS 20f
.ends docs_leaf

.subckt docs_sub A B VSS
xr2 A B VSS sky130_fd_pr__res_xhigh_po w=0.35
+ l=100
.ends docs_sub
