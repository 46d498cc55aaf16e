.subckt vref_dac vref c0 c1 c2 c3 c4 c5 vddq vss
bvref vref vss v = v(vddq) * (0.40 + 0.55 / 63 * ((v(c0) > 0.9) + 2 * (v(c1) > 0.9) + 4 * (v(c2) > 0.9) + 8 * (v(c3) > 0.9) + 16 * (v(c4) > 0.9) + 32 * (v(c5) > 0.9)))
.ends vref_dac
