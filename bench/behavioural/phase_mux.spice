.subckt phase_mux p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 s0 s1 s2 s3 rst ck ckb vdd vss
bb3 b3 vss v = v(s3) > 0.9 ? 1 : 0
bb2 b2 vss v = (v(b3) > 0.5) != (v(s2) > 0.9) ? 1 : 0
bb1 b1 vss v = (v(b2) > 0.5) != (v(s1) > 0.9) ? 1 : 0
bb0 b0 vss v = (v(b1) > 0.5) != (v(s0) > 0.9) ? 1 : 0
bcode code vss v = 8 * v(b3) + 4 * v(b2) + 2 * v(b1) + v(b0)
bck ckraw vss v = (abs(v(code) - 0) < 0.5) * v(p0) + (abs(v(code) - 1) < 0.5) * v(p1) + (abs(v(code) - 2) < 0.5) * v(p2) + (abs(v(code) - 3) < 0.5) * v(p3) + (abs(v(code) - 4) < 0.5) * v(p4) + (abs(v(code) - 5) < 0.5) * v(p5) + (abs(v(code) - 6) < 0.5) * v(p6) + (abs(v(code) - 7) < 0.5) * v(p7) + (abs(v(code) - 8) < 0.5) * v(p8) + (abs(v(code) - 9) < 0.5) * v(p9) + (abs(v(code) - 10) < 0.5) * v(p10) + (abs(v(code) - 11) < 0.5) * v(p11) + (abs(v(code) - 12) < 0.5) * v(p12) + (abs(v(code) - 13) < 0.5) * v(p13) + (abs(v(code) - 14) < 0.5) * v(p14) + (abs(v(code) - 15) < 0.5) * v(p15)
bckb ckbraw vss v = (abs(v(code) - 0) < 0.5) * v(p8) + (abs(v(code) - 1) < 0.5) * v(p9) + (abs(v(code) - 2) < 0.5) * v(p10) + (abs(v(code) - 3) < 0.5) * v(p11) + (abs(v(code) - 4) < 0.5) * v(p12) + (abs(v(code) - 5) < 0.5) * v(p13) + (abs(v(code) - 6) < 0.5) * v(p14) + (abs(v(code) - 7) < 0.5) * v(p15) + (abs(v(code) - 8) < 0.5) * v(p0) + (abs(v(code) - 9) < 0.5) * v(p1) + (abs(v(code) - 10) < 0.5) * v(p2) + (abs(v(code) - 11) < 0.5) * v(p3) + (abs(v(code) - 12) < 0.5) * v(p4) + (abs(v(code) - 13) < 0.5) * v(p5) + (abs(v(code) - 14) < 0.5) * v(p6) + (abs(v(code) - 15) < 0.5) * v(p7)
rck ckraw ck 1k
cck ck vss 40f
rckb ckbraw ckb 1k
cckb ckb vss 40f
.ends phase_mux
