Parallel RLC tanks kicked as the ring-down bench kicks ld and vss
* Both tanks are 1 nH and 5 pF (2.25 GHz). The one on ld has 630 ohm, so
* Q = 44.5 and its envelope falls as exp(-t / (2 R C)). The one on vss has
* -630 ohm and grows at the same rate.

* TOLERANCES
.option reltol=1e-5 abstol=1e-12 vntol=1e-9

* KICKS
Ikick_ld 0 kick_ld_in pulse(0 5m 1n 10p 10p 40p 1)
Vkick_ld kick_ld_in ld 0
Ikick_vss 0 kick_vss_in pulse(0 5m 1n 10p 10p 40p 1)
Vkick_vss kick_vss_in vss 0

* DECAYING TANK
Rld ld 0 630
Lld ld 0 1n
Cld ld 0 5p

* GROWING TANK
Rvss vss 0 -630
Lvss vss 0 1n
Cvss vss 0 5p

.control
tran 5p 37n 0 5p
set wr_singlescale
set wr_vecnames
let kicked = v(ld)
let kick = i(vkick_ld)
wrdata ringdown_ld.txt kicked kick
let kicked = v(vss)
let kick = i(vkick_vss)
wrdata ringdown_vss.txt kicked kick
.endc
.end
