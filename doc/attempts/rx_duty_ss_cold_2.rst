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
4f93b0f. The change was made on branch attempt/cold, never merged.

Results withdrawn
-----------------

The runs of this attempt were made at commits of an attempt branch that was never merged and are
not in the repository (72fe1ca), so their figures are withdrawn and none is given here. The
change described above has not been rerun from a commit on main. The pending list holds that
rerun (attempt_runs), and the row stays open with this attempt counted as tried but not measured.
