rx_duty_ss_cold, attempt 1: faster second stage
================================================

Starting point
--------------

At slow process and 0 °C the DQ receiver's duty-cycle error is 0.0219 UI without mismatch, and 3 of
10 mismatch samples fall outside the specification's 0.03 UI (-0.029 to 0.0711 UI, standard
deviation 0.0316 UI), with delay_cell and slicer_pair extracted. Run: ``signoff sim
signoff/slice.toml rx --corner ss --at temp=0 --samples 10`` at commit 4f93b0f.

Scratch runs of the nominal deck and of three samples, with the receiver's inner nodes written
out and never committed, placed the error in the conversion to CMOS rather than in the two
differential stages: the paths after the pass gate and after the restoring inverter reach errors of
opposite sign, the blend does not average them, and the second-stage outputs slew slowly at the
converting inverters' trip point. Their figures are withdrawn, since no committed run made them.

Change
------

The second stage runs at twice the current (tail 24 um by 1 um, about 120 uA) into loads and
centring resistors of half the resistance (res_high_po 0.7 um wide instead of 0.35 um). The replica
is twice as wide, so that it holds its trip point against the halved centring resistors, and the top
resistor is 0.7 um by 5.8 um, which centres the two paths within 7 ps of each other at this point.
The change was made on branch attempt/cold, never merged.

Results withdrawn
-----------------

The runs of this attempt were made at commits of an attempt branch that was never merged and are
not in the repository (3459d47), so their figures are withdrawn and none is given here. The
change described above has not been rerun from a commit on main. The pending list holds that
rerun (attempt_runs), and the row stays open with this attempt counted as tried but not measured.
