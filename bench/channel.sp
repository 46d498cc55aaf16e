channel loss and pulse response
.include channel_short.spice
.include channel_long.spice

* short channel between 40 ohm ports
vshort src_short 0 dc 0 ac 1 pwl(0 0 0.5n 0 0.58n 1 1.125n 1 1.205n 0)
rsrc_short src_short in_short 40
xshort in_short out_short 0 channel_short
rload_short out_short 0 40

* long channel between 40 ohm ports
vlong src_long 0 dc 0 ac 1 pwl(0 0 0.5n 0 0.58n 1 1.125n 1 1.205n 0)
rsrc_long src_long in_long 40
xlong in_long out_long 0 channel_long
rload_long out_long 0 40

.control
set num_threads=1

* loss at 800 MHz
ac lin 1 800meg 800meg
let loss_short_db = -db(2*v(out_short)/v(src_short))
let loss_long_db = -db(2*v(out_long)/v(src_long))
print loss_short_db
print loss_long_db

* s21 sweep for the fft
ac lin 2001 0 20g
let s21_short = 2*v(out_short)/v(src_short)
let s21_long = 2*v(out_long)/v(src_long)
wrdata s21_short.txt s21_short
wrdata s21_long.txt s21_long

* one bit pulse
tran 1p 20n 0 2p
wrdata pulse_short.txt v(src_short) v(out_short)
wrdata pulse_long.txt v(src_long) v(out_long)
.endc
.end
