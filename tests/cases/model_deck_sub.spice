.subckt drop a b
r1 a b 2k
.ends drop
.subckt other a b
c1 a b 1p
.ends other
