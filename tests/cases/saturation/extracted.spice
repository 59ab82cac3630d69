* Hand-written test netlist in the form of an rc extraction: devices are
* renumbered, one per finger, nets are split into NET__ pieces, and one
* finger of M1 and one of M3 have drain and source swapped.
.subckt lna_core rf_in rf_out ld src vdd vss trim[2] trim[1] trim[0]
X0 d1__label1xt16 rf_in src__label3xt42 vss__label0xt91 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 src__label3xt40 rf_in__a_1_2t3 d1 vss__label0xt87 sg13_lv_nmos ad=0.95p pd=5.38u
+ as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 ld__label2xt5 vb3 d1__label1xt7 vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 d1__label1xt9 vb3__a_3_4t0 ld vss sg13_lv_nmos w=5u l=0.13u pre_layout=0
X4 replica replica nreplica vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
X5 d1dummy rf_in src vss sg13_lv_nmos w=5u l=0.13u pre_layout=0
X6 d1 rf_in src vdd sg13_lv_pmos w=5u l=0.13u pre_layout=0
X7 rf_in d1 cap_cmim w=4u l=4u
R0 d1__label1xt16 d1 0.5
C0 d1 vss 1f
.ends lna_core
.subckt other d1 src ld
X0 d1 g src vss sg13_lv_nmos w=5u l=0.13u
X1 ld g d1 vss sg13_lv_nmos w=5u l=0.13u
.ends other
