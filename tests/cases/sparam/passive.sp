* Passive two-port for the S-parameter reader: 20 ohm, 1 pF to ground, 30 ohm
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
R1 in mid 20
C1 mid 0 1p
R2 mid out 30
.control
sp lin 1981 0.1g 10g
set wr_singlescale
set wr_vecnames
wrdata sparam.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
