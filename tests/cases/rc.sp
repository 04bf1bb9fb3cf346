* rc step for the raw-file reader test
v1 a 0 pwl(0 0 1n 0 1.001n 1)
r1 a b 1k
c1 b 0 1p
.save v(a) v(b)
.tran 1p 5n 0 5p
.end
