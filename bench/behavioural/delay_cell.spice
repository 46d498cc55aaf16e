.subckt delay_cell in out t0 t1 vdd vss
bfirst first vss v = 0.9 * (1 + tanh(30 * (v(in) - 0.9)))
rfirst first mid 1k
cfirst mid vss 85f
bsecond second vss v = 0.9 * (1 + tanh(30 * (v(mid) - 0.9)))
rsecond second out 1k
csecond out vss 85f
.ends delay_cell
