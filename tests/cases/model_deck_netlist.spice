.subckt DROP a b
r1 a b 3k
.ends DROP
