* Net a, from a to a__4:
* 10 ohm, two 20 ohm in parallel (10), 30 ohm, then 1k: 50 ohm to a__3, 1050 ohm to a__4.
* Net a2 shares the prefix of a, and Rw7 and Rw8 would short a to a__3 through
* a2 if resistors of another net were counted. a__8 and a__9 are an island.
.subckt network a b
Rw0 a a__n1 10
Rw1 a__n1 a__n2 20
Rw2 a__n1 a__n2 20.0
Rw3 a__n2 a__t3 3e1
Rw4 a__t3 a__t4 1k
Rw5 a2 a2__n1 5
Rw6 a__n8 a__n9 5
Rw7 a a2 1
Rw8 a2 a__t3 1
Rw9 b b__n1 2
+ 
X1 a__t3 b__n1 cap_cmim l=10u w=10u
X2 a__t4 a b b sg13_lv_nmos w=1u l=0.13u
.ends network
