* bench fixture: supply, logic pins and loads around vref_top
.param b0=0 b1=0 b2=0 b3=0 b4=1 m0=0 m1=0 m0n={m0} m1n={m1} m0nn={m0n} m1nn={m1n} tsw=1 tsw2=2
.param rtp=100meg ctp=50p ramp=10u vstart=0
.param ripple=0 fripple=10k tripple=1
* the output trim's code, 0..63, mid 32; its bits follow from it
.param ocode=32
.param ob0={floor(ocode)-2*floor(ocode/2)} ob1={floor(ocode/2)-2*floor(ocode/4)} ob2={floor(ocode/4)-2*floor(ocode/8)}
.param ob3={floor(ocode/8)-2*floor(ocode/16)} ob4={floor(ocode/16)-2*floor(ocode/32)} ob5={floor(ocode/32)-2*floor(ocode/64)}
.param tl=1 dl0=0 dl1=0 dl2=0 dl3=0 dl4=0

* supply: ramp, then optional ripple and steps, through 1 ohm
vsup vsup 0 dc {vdd} pwl(0 {vstart} {ramp} {vdd}) ac 1
vrip vsupr vsup dc 0 sin(0 {ripple} {fripple} {tripple})
vline vsupl vsupr dc 0 pwl(0 {dl0} {tl} {dl0} {tl+10u} {dl1} {2*tl} {dl1} {2*tl+10u} {dl2} {3*tl} {dl2} {3*tl+10u} {dl3} {4*tl} {dl3} {4*tl+10u} {dl4})
rsup vsupl VDD 1

* logic sits at the supply, also in a swept supply
bb0 b0s 0 v = {b0}*v(vsupl)
bb1 b1s 0 v = {b1}*v(vsupl)
bb2 b2s 0 v = {b2}*v(vsupl)
bb3 b3s 0 v = {b3}*v(vsupl)
bb4 b4s 0 v = {b4}*v(vsupl)
rb0 b0s TRIM0 1k
rb1 b1s TRIM1 1k
rb2 b2s TRIM2 1k
rb3 b3s TRIM3 1k
rb4 b4s TRIM4 1k
bo0 o0s 0 v = {ob0}*v(vsupl)
bo1 o1s 0 v = {ob1}*v(vsupl)
bo2 o2s 0 v = {ob2}*v(vsupl)
bo3 o3s 0 v = {ob3}*v(vsupl)
bo4 o4s 0 v = {ob4}*v(vsupl)
bo5 o5s 0 v = {ob5}*v(vsupl)
ro0 o0s OTRIM0 1k
ro1 o1s OTRIM1 1k
ro2 o2s OTRIM2 1k
ro3 o3s OTRIM3 1k
ro4 o4s OTRIM4 1k
ro5 o5s OTRIM5 1k

* mode bits move at tsw and again at tsw2, with 100 ns edges
bm0 m0s 0 v = v(vsupl)*({m0}+({m0n}-{m0})*min(1, max(0, (time-{tsw})/100n))+({m0nn}-{m0n})*min(1, max(0, (time-{tsw2})/100n)))
bm1 m1s 0 v = v(vsupl)*({m1}+({m1n}-{m1})*min(1, max(0, (time-{tsw})/100n))+({m1nn}-{m1n})*min(1, max(0, (time-{tsw2})/100n)))
rm0 m0s TM0 1k
rm1 m1s TM1 1k

xdut VDD 0 VREF TPIN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TM0 TM1 OTRIM0 OTRIM1 OTRIM2 OTRIM3 OTRIM4 OTRIM5 vref_top
cvref VREF 0 10p
rtpin TPIN 0 {rtp}
ctpin TPIN 0 {ctp}
