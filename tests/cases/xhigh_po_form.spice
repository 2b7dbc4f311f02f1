* a made-up resistor subcircuit of the form scripts/xhigh_tc.py patches (not the kit's values)
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param  leff = {l-0.05}
+ bp2 = -0.1
+ bq2 = 1.3
+ rbody = {2000*leff/w}
rend1 r0 t1 reshead r = {100}
rend2 t2 r1 reshead r = {100}
rbody t1 t2 resbody r = {rbody*(1-bp2+bp2*sqrt(1+(bq2*abs(v(t1,t2))/leff)**2))}

.model resbody r tc1 = {-2e-3} tc2 = 3e-6 tnom = 25

.model reshead r tc1 = -4e-4 tc2 = -1e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
