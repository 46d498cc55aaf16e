.subckt drv_leg_pu pad on c0 c1 c2 c3 c4 c5 c6 vddq vss
bleg vddq pad i = v(on) > 0.9 ? v(vddq, pad) / 240 : 0
.ends drv_leg_pu
