.subckt network a b
Rw0 a a__n1 10
Rw1 a__n1 a__n2 ten
.ends network
