* known resistances, pd 2400 / (code + 10) ohm and odt 3600 / (code + 10) ohm, and 500 ff on the pad
.subckt driver pad pd_on pu_on odt_on pd0 pd1 pd2 pd3 pd4 pd5 pd6 pu0 pu1 pu2 pu3 pu4 pu5 pu6 vddq vss
bpd pad vss i = v(pad, vss) * u(v(pd_on, vss) - 0.9) * (10 + u(v(pd0, vss) - 0.9) + 2 * u(v(pd1, vss) - 0.9)
+ + 4 * u(v(pd2, vss) - 0.9) + 8 * u(v(pd3, vss) - 0.9) + 16 * u(v(pd4, vss) - 0.9) + 32 * u(v(pd5, vss) - 0.9)
+ + 64 * u(v(pd6, vss) - 0.9)) / 2400
bodt vddq pad i = v(vddq, pad) * u(v(odt_on, vss) - 0.9) * (10 + u(v(pu0, vss) - 0.9) + 2 * u(v(pu1, vss) - 0.9)
+ + 4 * u(v(pu2, vss) - 0.9) + 8 * u(v(pu3, vss) - 0.9) + 16 * u(v(pu4, vss) - 0.9) + 32 * u(v(pu5, vss) - 0.9)
+ + 64 * u(v(pu6, vss) - 0.9)) / 3600
cpad pad vss 500f
.ends driver
