rx_energy, attempt 2: the delay line's end cell, and rx_amp at 0.7 of its current
==================================================================================

Starting point
--------------

Attempt 1 tried a gated retime clock and a scaled ckb driver, whose figures are withdrawn. In
the power split at tt (see attempt 1) the next parts after phase_mux are rx_amp, the four
deserialisers and the delay line. This attempt took the two cuts among them that
leave every decision path as it is.

What was tried
--------------

Delay line, on branch attempt/rx-energy, never merged, on top of attempt 1. The dummy cell on tap
L is there so that tap L sees a delay cell's input, as taps E and C do. Its output was loaded like
a tap, by a second dummy cell (the end cell) and two unclocked slicer inputs, and all of it switched
with the data. The end cell and the two slicer inputs are gone, and the dummy cell drives only its
5 fF of wire. Its input, which is all that tap L sees, is unchanged.

rx_amp, on top of that. Both stages run at 0.7 of their current (tail widths
12 um to 8.4 um, about 60 uA and 42 uA), and every resistor that carries that current is 1/0.7
longer (first-stage loads, second-stage loads, the top resistor and the centring resistors), so the
swings, the common modes and the centring stay where they were. The bias cell is unchanged.

Results withdrawn
-----------------

The runs of this attempt were made at commits of an attempt branch that was never merged and are
not in the repository (02a0bfc, 5110590, a1e3374), so their figures are withdrawn and none is given here. The
change described above has not been rerun from a commit on main. The pending list holds that
rerun (attempt_runs), and the row stays open with this attempt counted as tried but not measured.
