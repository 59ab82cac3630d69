* Wiring of known values, in the form of Magic's extraction. tests/parasitics.test works out each sum and resistance.
.subckt lna_core rf_in rf_out ld src vdd vss

* M1, its second finger written source first
X1 d1__m1a rf_in__g src__m1a vss__b1 sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X2 src__m1b rf_in__g d1__m1b vss__b2 sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p
+ ps=5.38u w=5u l=0.13u pre_layout=0

* M3
X3 ld__m3a vb3 d1__m3a vss__b3 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X4 d1__m3b vb3 ld__m3b vss__b4 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0

* Cx and the cascode gate's feed
X5 rf_in__cx d1__cx cap_cmim l=3.625u w=3.625u
X6 vb3__r vdd vss__b5 rppd l=20u w=0.5u b=0 postsim=1

* rf_in, 0.5 ohm from the pin, two 2 ohm in parallel to the gates, and a branch to Cx
Rw1 rf_in rf_in__pad 0.5
Rw2 rf_in__pad rf_in__g 2
Rw3 rf_in__g rf_in__pad 2
Rw4 rf_in__g rf_in__cx 7

* src, 1 ohm and then 2 ohm to each source
Rw5 src src__n1 1
Rw6 src__n1 src__m1a 2
Rw7 src__n1 src__m1b 2

* d1, the ladder of the test, a resistor between M1's drains and a branch to Cx
Rw8 d1__m1a d1__x 1
Rw9 d1__x d1__m3a 2
Rw10 d1__m1b d1__y 2
Rw11 d1__y d1__m3b 1
Rw12 d1__x d1__y 1
Rw13 d1__m1a d1__m1b 10
Rw14 d1__cx d1__x 3

* ld, 4 ohm to each drain
Rw15 ld__m3a ld 4
Rw16 ld ld__m3b 4

* vb3 and vss
Rw17 vb3 vb3__r 100
Rw18 vss vss__b1 1
Rw19 vss__b1 vss__b2 1
Rw20 vss__b2 vss__b3 1
Rw21 vss__b3 vss__b4 1
Rw22 vss__b4 vss__b5 1

* Wiring capacitance
Cw0 rf_in__g vss__b1 1e-14
Cw1 vss rf_in__pad 5e-15
Cw2 rf_in vss 2e-15
Cw3 vss__b2 rf_in__pad 3f
Cw4 rf_in__g src__m1a 1e-15
Cw5 rf_in__cx d1__cx 2e-15
Cw6 d1__m1a src__m1a 3e-15
Cw7 src d1__m1b 1e-15
Cw8 d1__m3a ld__m3a 6e-15
Cw9 vb3 d1__m3b 7e-15
Cw10 d1__x vss 8e-15
Cw11 src__n1 vss 9e-15
Cw12 rf_in__g rf_in__cx 4e-15
Cw13 vdd vss 5e-15
Cw14 ld__m3b vb3__r 1.5e-15
Cw15 rf_in__pad rf_in__g 2.5e-15
Cw16 rf_out vss__b5 3.5e-15
Cw17 ld rf_out 4.5e-15
C1 rf_in__g vss 1e-12
Rfloat0 net_1 0 1e15
.ends lna_core
.end
