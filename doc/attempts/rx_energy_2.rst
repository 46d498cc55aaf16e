rx_energy, attempt 2: the delay line's end cell, and rx_amp at 0.7 of its current
==================================================================================

Starting point
--------------

Attempt 1 (gated retime clock and a scaled ckb driver) brought the lane at tt to 1.279 pJ/bit. In
the power split at tt (see attempt 1) the next parts after phase_mux are rx_amp (415 uW), the four
deserialisers (386 uW) and the delay line (247 uW). This attempt took the two cuts among them that
leave every decision path as it is.

What was tried
--------------

Delay line, at attempt commit 5110590 (never merged, not in the repository) on branch attempt/rx-energy, on top of attempt 1. The dummy cell on tap
L is there so that tap L sees a delay cell's input, as taps E and C do. Its output was loaded like
a tap, by a second dummy cell (the end cell) and two unclocked slicer inputs, and all of it switched
with the data. The end cell and the two slicer inputs are gone, and the dummy cell drives only its
5 fF of wire. Its input, which is all that tap L sees, is unchanged.

rx_amp, at attempt commit a1e3374 (never merged, not in the repository), on top of that. Both stages run at 0.7 of their current (tail widths
12 um to 8.4 um, about 60 uA and 42 uA), and every resistor that carries that current is 1/0.7
longer (first-stage loads, second-stage loads, the top resistor and the centring resistors), so the
swings, the common modes and the centring stay where they were. The bias cell is unchanged.

Results
-------

.. csv-table::
   :header: Run, Command and commit, Figure
   :widths: 24, 46, 30

   lane at tt, "``signoff sim -j 1 signoff/slice.toml lane --corner tt`` at attempt commit 5110590 (never merged, not in the repository)", "1.248 pJ/bit (1.596 for one bit)"
   delay line at tt, "``signoff sim -j 1 signoff/slice.toml delay --corner tt`` at attempt commit 5110590 (never merged, not in the repository)", "195 uW (257.1 before)"
   delay line at ss, "the same with ``--corner ss``", "139.2 uW (182.9 before)"
   rx_amp at tt, "``signoff sim -j 1 signoff/slice.toml rx --corner tt`` at attempt commit a1e3374 (never merged, not in the repository)", "323.6 uW (401.1 before)"

The delay line change cut the lane by 0.031 pJ/bit. It read 272 bits with no error, the pad eye
(315.6 mV, 0.6855 UI) and the model agreement rows did not move, and training again chose phase
code 3. Cell B's worse-edge tables at tt (0.1999, 0.2441, 0.2923, 0.3415 UI) and ss (0.2732,
0.3077, 0.3605, 0.4116 UI) are those of the slice before, to within 0.0001 UI, and the interval row
holds 0.241 to 0.2441 UI at tt and 0.2387 to 0.2732 UI at ss. Ten mismatch samples at tt span
0.2339 to 0.2571 UI (0.2341 to 0.2568 in the
sign-off run at commit 2fe1da5). At ss one of ten samples reads 0.2888 UI, outside
0.2875 UI, both with this change and with the delay line of main (commit 4f93b0f, the same bench
and seed), so that sample is not from this change.

rx_amp at 0.7 of its current saved 77.5 uW in the rx bench at tt, which would be about 0.05 pJ/bit
in the lane, but it broke a met row.

.. csv-table::
   :header: rx bench at tt, Before, At 0.7 of the current
   :widths: 40, 30, 30

   delay (rise and fall), "343.7, 345.7 ps", "404.1, 403.7 ps"
   PRBS spread (rise and fall), "1.74, 1.36 ps", "3.95, 1.49 ps"
   duty-cycle error, 0.0034 UI, -0.0011 UI
   "duty-cycle error, 10 samples", -0.0276 to 0.0275 UI, -0.0386 to 0.0330 UI
   "offset, 10 samples", -8.5 to 10.5 mV, -9.5 to 7.5 mV
   strobe receiver duty-cycle error, , -0.0129 UI

Two of ten samples fall outside the 0.03 UI of rx_duty_mismatch. The offsets barely moved, but the
slower stages turn each millivolt of offset into more duty-cycle error. The lane was not run at
at attempt commit a1e3374 (never merged, not in the repository), and at attempt commit 02a0bfc (never merged, not in the repository) puts rx_amp back.

Why it fell short
-----------------

Together with attempt 1 the lane stands at 1.248 pJ/bit at tt, still 0.248 pJ/bit above the row.
The delay line had only about 60 uW to give. rx_amp's current is held by the duty-cycle row, which
had no margin before (0.0276 UI of 0.03 in ten samples), so the receiver cannot be made slower to
save power. The four deserialisers were not taken further, since their clocked devices are
already 0.42 to 1.26 um wide. The ss and ff lanes were not run for this attempt. The delay
line change alone is worth merging, and at attempt commit 02a0bfc (never merged, not in the repository) carries it without attempt 1's gate.
