rx_duty_ss_cold, attempt 1: faster second stage
================================================

Starting point
--------------

At slow process and 0 °C the DQ receiver's duty-cycle error is 0.0219 UI without mismatch, and 3 of
10 mismatch samples fall outside the specification's 0.03 UI (-0.029 to 0.0711 UI, standard
deviation 0.0316 UI), with delay_cell and slicer_pair extracted. Run: ``signoff sim
signoff/slice.toml rx --corner ss --at temp=0 --samples 10`` at commit 4f93b0f.

Scratch runs of the nominal deck and of samples 3, 7 and 9, with the receiver's inner nodes written
out, placed the error in the conversion to CMOS. The two differential stages add less than 0.03 UI
in every sample, while path A (after the pass gate) and path B (after the restoring inverter) reach
-0.0975 and +0.0851 UI in sample 9, with 53 to 61 ps between their edges. The blend follows path B
with a weight of about 0.7, so it does not average such a gap. A 10 mV shift of one converting
inverter's trip moved the output by 0.019 UI (path B) and 0.010 UI (path A), and the second-stage
outputs slew at only about 1 mV/ps at the trip point.

Change
------

The second stage runs at twice the current (tail 24 um by 1 um, about 120 uA) into loads and
centring resistors of half the resistance (res_high_po 0.7 um wide instead of 0.35 um). The replica
is twice as wide, so that it holds its trip point against the halved centring resistors, and the top
resistor is 0.7 um by 5.8 um, which centres the two paths within 7 ps of each other at this point.
Commit at attempt commit 3459d47 (never merged, not in the repository) on branch attempt/cold.

Result
------

``signoff sim -j 2 signoff/slice.toml rx --corner ss --at temp=0 --samples 10`` at attempt commit 3459d47 (never merged, not in the repository):

.. csv-table::
   :header: Figure, "Before (4f93b0f)", Attempt 1
   :widths: 40, 30, 30

   "duty error, no mismatch", 0.0219 UI, 0.0178 UI
   "duty error, 10 samples", -0.0290 to 0.0711 UI, -0.0323 to 0.0580 UI
   samples outside 0.03 UI, 3, 4
   standard deviation, 0.0316 UI, 0.0284 UI
   "offset, 10 samples", -13.5 to 6.5 mV, -10.5 to 10.5 mV
   "delay, no mismatch", 467.6 ps, 425.2 ps
   "PRBS spread (rise)", 7.42 ps, 1.98 ps
   "receiver power, no mismatch", 288.1 uW, 385.9 uW

The spread fell by a tenth and the receiver became 42 ps faster, but one more sample fell outside. A
10 mV trip shift on path B still moved the output by 0.013 UI, because the second stage's input, the
first stage's output, also slews slowly. The change costs about 98 uW in each receiver at this
point, in a slice that already misses the energy stretch goal. It was not run at the other corners.
