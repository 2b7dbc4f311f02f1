# rows as a configuration holds them: a label is the first clause of the about line
[[spec]]
name = "plain"
figure = "op.vref_v"
max = 1
about = "VREF at mid code against 0.750 V"

[[spec]]
name = "colon"
figure = "op.vref_v"
max = 1
about = "TPIN in base-emitter mode (10), 1 ms after selection, 100 Mohm || 50 pF: against the replica node"

[[spec]]
name = "remark"
figure = "op.vref_v"
max = 1
about = "R3 over R2 from the currents, 0.75 V on R3 (0.6263 by design); a tap moved fails it"

[[spec]]
name = "bracket"
figure = "op.vref_v"
max = 1
about = "the kick 300 us after the ramp (in uA: while it kicks); sigma of the Delta VBE"

[[spec]]
name = "statistic"
figure = "op.vref_v"
max = 0.041
samples = 30
statistic = "sigma"
unit = "%"
about = "sigma of the tap ratio under mismatch; budget: 0.22% of VREF"
