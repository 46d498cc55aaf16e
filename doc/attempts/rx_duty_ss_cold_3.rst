rx_duty_ss_cold, attempt 3: faster second stage and wider converters together
=============================================================================

Reason
------

Attempts 1 and 2 each cut the spread of the duty-cycle error at slow process and 0 °C by about a
tenth, by different means: a faster slew at the converters' inputs and a smaller trip mismatch.
Together they should cut it further, and the nominal error should fall with the centring.

Change
------

The second stage of attempt 1 (tail 24 um by 1 um, res_high_po loads, centring and top resistors 0.7
um wide, top 5.8 um long) and the 3 um and 6 um converting inverters of attempt 2, with the replica
at twice the converters (6 um and 12 um) so that it stays as stiff against the halved centring
resistors. With these sizes the two paths lie within 8 ps of each other at this point in a scratch
run. Commit at attempt commit 27d6ea9 (never merged, not in the repository) on branch attempt/cold.

Result
------

``signoff sim -j 2 signoff/slice.toml rx --corner ss --at temp=0 --samples 10`` at attempt commit 27d6ea9 (never merged, not in the repository):

.. csv-table::
   :header: Figure, "Before (4f93b0f)", Attempt 3
   :widths: 40, 30, 30

   "duty error, no mismatch", 0.0219 UI, 0.0104 UI
   "duty error, 10 samples", -0.0290 to 0.0711 UI, -0.0268 to 0.0425 UI
   samples outside 0.03 UI, 3, 2
   standard deviation, 0.0316 UI, 0.0216 UI
   "offset, 10 samples", -13.5 to 6.5 mV, -10.5 to 8.5 mV
   "delay, no mismatch", 467.6 ps, 413.5 ps
   "PRBS spread (rise)", 7.42 ps, 2.01 ps
   "strobe duty error, 10 samples", -0.0329 to 0.0419 UI, -0.0233 to 0.0118 UI
   "receiver power, no mismatch", 288.1 uW, 407.9 uW

Samples 5 and 9 remain outside, at 0.0401 and 0.0425 UI. With the conversion to CMOS evened out, the
error now follows the input offset, at about 0.010 UI less 0.0031 UI for each mV, and these two
samples have -9.5 and -10.5 mV. A DC sweep of their decks showed that the second-stage pair (3 um by
0.15 um) supplies about half of that offset.

A further run widened that pair to 6 um (commit 86bf893 on branch attempt/cold, same command). The
offset fell to -8.5 to 7.5 mV (standard deviation 4.9 mV against 6.2 mV), but the wider pair loads
the first stage, the receiver slowed to 452.1 ps, and each mV of offset now cost up to 0.005 UI. The
spread became -0.0365 to 0.0352 UI with 3 samples outside, standard deviation 0.0212 UI, with 0.0044
UI without mismatch.

Neither is a fix. Holding 0.03 UI at this point needs the product of offset and conversion cut by
about a fifth again: a faster first stage, which costs more current on top of these 120 uW in each
receiver, or an offset trim for each receiver, which the slice does not have. The extra current
alone, about 120 uW in each of the two receivers at this point, is about 0.15 pJ/bit at 1.6 Gb/s
against an energy stretch goal that is already missed, so the change is not offered for main. It was
not run at the other corners.
