Test deck with an include and two subcircuits
.include model_deck_sub.spice
.subckt keep a b
r1 a b 1k
.ends keep
x1 n1 0 keep
x2 n1 0 drop
.end
