rx_duty_ss_cold, attempt 2: wider converting inverters
======================================================

Reason
------

A 10 mV shift of a converting inverter's trip point moved the receiver's duty-cycle error by 0.010
to 0.019 UI at slow process and 0 °C (see attempt 1), and the trip of a 1.5 um NMOS and 3 um PMOS
inverter varies by about 5.6 mV in the kit's mismatch model. Twice the width halves the variance of
the trip.

Change
------

invert_a and invert_b are 3 um NMOS and 6 um PMOS, and the four replica devices are twice as wide as
well, so that the replica keeps the converters' sizes. Everything else is the receiver of commit
4f93b0f. Commit at attempt commit 72fe1ca (never merged, not in the repository) on branch attempt/cold.

Result
------

``signoff sim -j 2 signoff/slice.toml rx --corner ss --at temp=0 --samples 10`` at attempt commit 72fe1ca (never merged, not in the repository):

.. csv-table::
   :header: Figure, "Before (4f93b0f)", Attempt 2
   :widths: 40, 30, 30

   "duty error, no mismatch", 0.0219 UI, 0.0144 UI
   "duty error, 10 samples", -0.0290 to 0.0711 UI, -0.0304 to 0.0611 UI
   samples outside 0.03 UI, 3, 4
   standard deviation, 0.0316 UI, 0.0278 UI
   "offset, 10 samples", -13.5 to 6.5 mV, -13.5 to 4.5 mV
   "delay, no mismatch", 467.6 ps, 482.2 ps
   "PRBS spread (rise)", 7.42 ps, 11.96 ps
   "receiver power, no mismatch", 288.1 uW, 303.3 uW

The wider inverters load the slow second-stage outputs, so the receiver is 15 ps slower and its own
ISI grows, while the spread fell by only an eighth. Sample 9, with -13.5 mV of input offset, still
gives 0.0611 UI: the largest errors follow the input offset at about -0.003 UI/mV, which this change
does not touch. It was not run at the other corners.
