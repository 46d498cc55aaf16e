.subckt drv_leg_pd pad on c0 c1 c2 c3 c4 c5 c6 vddq vss
bleg pad vss i = v(on) > 0.9 ? v(pad, vss) / 240 : 0
.ends drv_leg_pd
