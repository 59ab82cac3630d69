* a C-only extraction: no wiring resistors
.subckt network a b
Cw0 a b 1e-15
X1 a b cap_cmim l=10u w=10u
.ends network
