divider with a subcircuit that no file defines
V1 a 0 1
R1 a b 1k
X1 b 0 no_such_cell
.op
.end
