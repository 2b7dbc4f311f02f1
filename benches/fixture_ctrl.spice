* bench fixture: vref_top behind its trim and mode register, the register's inputs from sources at the supply through 1 kohm
.param rtp=100meg ctp=50p ramp=10u vstart=0
* 50 MHz in bursts of ncyc cycles, 0.3 ns edges; inputs move tio after a rising edge, as the sdc budgets them
.param tck=20n tedge=0.3n tio=4n ncyc=4
* reset released at trst; bursts at tidle (ld low), tload and tmode (ld high for the second edge)
.param trst=15u tidle=20u tload=130u tmode=190u
* code and mode presented before tdata (a) and after it (b)
.param tdata=160u
.param a0=1 a1=1 a2=1 a3=1 a4=1 am0=0 am1=0
.param b0=1 b1=1 b2=1 b3=1 b4=1 bm0=1 bm1=1

* supply: ramp through 1 ohm
vsup vsup 0 dc {vdd} pwl(0 {vstart} {ramp} {vdd})
rsup vsup VDD 1

* unit waveforms with breakpoints at every edge
vkidle kidle 0 pulse(0 1 {tidle} {tedge} {tedge} {tck/2-tedge} {tck} {ncyc})
vkload kload 0 pulse(0 1 {tload} {tedge} {tedge} {tck/2-tedge} {tck} {ncyc})
vkmode kmode 0 pulse(0 1 {tmode} {tedge} {tedge} {tck/2-tedge} {tck} {ncyc})
vlload lload 0 pulse(0 1 {tload+tio} {tedge} {tedge} {tck-tedge} {2*tck} 1)
vlmode lmode 0 pulse(0 1 {tmode+tio} {tedge} {tedge} {tck-tedge} {2*tck} 1)
vurst urst 0 pwl(0 0 {trst} 0 {trst+tedge} 1)
vudat udat 0 pwl(0 0 {tdata} 0 {tdata+tedge} 1)

* logic sits at the supply
bclk clks 0 v = v(vsup)*(v(kidle)+v(kload)+v(kmode))
bld lds 0 v = v(vsup)*(v(lload)+v(lmode))
brst rsts 0 v = v(vsup)*v(urst)
bd0 d0s 0 v = v(vsup)*({a0}+({b0}-{a0})*v(udat))
bd1 d1s 0 v = v(vsup)*({a1}+({b1}-{a1})*v(udat))
bd2 d2s 0 v = v(vsup)*({a2}+({b2}-{a2})*v(udat))
bd3 d3s 0 v = v(vsup)*({a3}+({b3}-{a3})*v(udat))
bd4 d4s 0 v = v(vsup)*({a4}+({b4}-{a4})*v(udat))
bm0 n0s 0 v = v(vsup)*({am0}+({bm0}-{am0})*v(udat))
bm1 n1s 0 v = v(vsup)*({am1}+({bm1}-{am1})*v(udat))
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

* the flow's netlist in kit cells drives the pins
xctrl clk rst_n ld trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 tm_in1 tm_in0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TM1 TM0 VDD 0 vref_ctrl

xdut VDD 0 VREF TPIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TM0 TM1 vref_top
cvref VREF 0 10p
rtpin TPIN 0 {rtp}
ctpin TPIN 0 {ctp}
