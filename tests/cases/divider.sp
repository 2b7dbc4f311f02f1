divider for the session test
.param top=1k
v1 in 0 pwl(0 0 1u 1)
r1 in mid {top}
r2 mid 0 1k tc1=1e-3
c1 mid 0 1p
.save v(mid)
.end
