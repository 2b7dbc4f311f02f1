# a row without its about line
[[spec]]
name = "plain"
figure = "op.vref_v"
max = 1
about = "VREF at mid code against 0.750 V"

[[spec]]
name = "function"
figure = "trim.err_pct"
max = 0.2
