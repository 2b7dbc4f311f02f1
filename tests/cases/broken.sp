deck with a missing subcircuit
v1 in 0 1
x1 in 0 no_such_cell
.end
