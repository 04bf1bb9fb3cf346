* deck naming a subcircuit that does not exist
x1 a b nokit_cell
r1 a 0 1k
.end
