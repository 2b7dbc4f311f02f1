* bench fixture: vref_top behind its trim and mode register, the register's inputs from sources at the supply through 1 kohm
.param rtp=100meg ctp=50p ramp=10u vstart=0
* 50 MHz in bursts of ncyc cycles, 0.3 ns edges; inputs move tio after a rising edge, as the sdc budgets them
.param tck=20n tedge=0.3n tio=4n ncyc=4
* reset released at trst; bursts at tidle (ld low), tload, tout and tmode (ld high for the second edge)
.param trst=15u tidle=20u tload=130u tout=190u tmode=250u
* code, mode and output code presented before tdata (a), from tdata to tdata2 (b) and after tdata2 (c)
.param tdata=160u tdata2=220u
.param a0=1 a1=1 a2=1 a3=1 a4=1 am0=0 am1=0 ao0=1 ao1=1 ao2=1 ao3=1 ao4=1 ao5=1
.param b0=1 b1=1 b2=1 b3=1 b4=1 bm0=0 bm1=0 bo0=0 bo1=0 bo2=0 bo3=0 bo4=0 bo5=1
.param c0=1 c1=1 c2=1 c3=1 c4=1 cm0=1 cm1=1 co0=0 co1=0 co2=0 co3=0 co4=0 co5=0

* supply: ramp through 1 ohm
vsup vsup 0 dc {vdd} pwl(0 {vstart} {ramp} {vdd})
rsup vsup VDD 1

* unit waveforms with breakpoints at every edge
vkidle kidle 0 pulse(0 1 {tidle} {tedge} {tedge} {tck/2-tedge} {tck} {ncyc})
vkload kload 0 pulse(0 1 {tload} {tedge} {tedge} {tck/2-tedge} {tck} {ncyc})
vkout kout 0 pulse(0 1 {tout} {tedge} {tedge} {tck/2-tedge} {tck} {ncyc})
vkmode kmode 0 pulse(0 1 {tmode} {tedge} {tedge} {tck/2-tedge} {tck} {ncyc})
vlload lload 0 pulse(0 1 {tload+tio} {tedge} {tedge} {tck-tedge} {2*tck} 1)
vlout lout 0 pulse(0 1 {tout+tio} {tedge} {tedge} {tck-tedge} {2*tck} 1)
vlmode lmode 0 pulse(0 1 {tmode+tio} {tedge} {tedge} {tck-tedge} {2*tck} 1)
vurst urst 0 pwl(0 0 {trst} 0 {trst+tedge} 1)
vudat udat 0 pwl(0 0 {tdata} 0 {tdata+tedge} 1)
vudat2 udat2 0 pwl(0 0 {tdata2} 0 {tdata2+tedge} 1)

* logic sits at the supply
bclk clks 0 v = v(vsup)*(v(kidle)+v(kload)+v(kout)+v(kmode))
bld lds 0 v = v(vsup)*(v(lload)+v(lout)+v(lmode))
brst rsts 0 v = v(vsup)*v(urst)
bd0 d0s 0 v = v(vsup)*({a0}+({b0}-{a0})*v(udat)+({c0}-{b0})*v(udat2))
bd1 d1s 0 v = v(vsup)*({a1}+({b1}-{a1})*v(udat)+({c1}-{b1})*v(udat2))
bd2 d2s 0 v = v(vsup)*({a2}+({b2}-{a2})*v(udat)+({c2}-{b2})*v(udat2))
bd3 d3s 0 v = v(vsup)*({a3}+({b3}-{a3})*v(udat)+({c3}-{b3})*v(udat2))
bd4 d4s 0 v = v(vsup)*({a4}+({b4}-{a4})*v(udat)+({c4}-{b4})*v(udat2))
bm0 n0s 0 v = v(vsup)*({am0}+({bm0}-{am0})*v(udat)+({cm0}-{bm0})*v(udat2))
bm1 n1s 0 v = v(vsup)*({am1}+({bm1}-{am1})*v(udat)+({cm1}-{bm1})*v(udat2))
bo0 o0s 0 v = v(vsup)*({ao0}+({bo0}-{ao0})*v(udat)+({co0}-{bo0})*v(udat2))
bo1 o1s 0 v = v(vsup)*({ao1}+({bo1}-{ao1})*v(udat)+({co1}-{bo1})*v(udat2))
bo2 o2s 0 v = v(vsup)*({ao2}+({bo2}-{ao2})*v(udat)+({co2}-{bo2})*v(udat2))
bo3 o3s 0 v = v(vsup)*({ao3}+({bo3}-{ao3})*v(udat)+({co3}-{bo3})*v(udat2))
bo4 o4s 0 v = v(vsup)*({ao4}+({bo4}-{ao4})*v(udat)+({co4}-{bo4})*v(udat2))
bo5 o5s 0 v = v(vsup)*({ao5}+({bo5}-{ao5})*v(udat)+({co5}-{bo5})*v(udat2))
rclk clks clk 1k
rld lds ld 1k
rrst rsts rst_n 1k
rd0 d0s trim_in0 1k
rd1 d1s trim_in1 1k
rd2 d2s trim_in2 1k
rd3 d3s trim_in3 1k
rd4 d4s trim_in4 1k
rm0 n0s tm_in0 1k
rm1 n1s tm_in1 1k
ro0 o0s otrim_in0 1k
ro1 o1s otrim_in1 1k
ro2 o2s otrim_in2 1k
ro3 o3s otrim_in3 1k
ro4 o4s otrim_in4 1k
ro5 o5s otrim_in5 1k

* the flow's netlist in kit cells drives the pins
xctrl clk rst_n ld trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 tm_in1 tm_in0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TM1 TM0
+ otrim_in5 otrim_in4 otrim_in3 otrim_in2 otrim_in1 otrim_in0
+ OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 VDD 0 vref_ctrl

xdut VDD 0 VREF TPIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TM0 TM1 OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 OTRIM5 vref_top
cvref VREF 0 10p
rtpin TPIN 0 {rtp}
ctpin TPIN 0 {ctp}
