slicer_decision_ss, attempt 3: wider input pair
===============================================

Reason
------

A full-swing 0 is decided by the reference device alone, with VDD/2 on its gate, and sp takes 84 to
91 ps to fall at ss whatever the output stage does (see attempt 1). A wider input pair gives that
device more current without a larger clock load.

Change
------

The stronger direct pull-downs of attempt 1, and the input pair at 4.5 um instead of 3 um, still low
threshold and 0.15 um long. Commit at attempt commit 393146f (never merged, not in the repository) on branch attempt/cold.

Result
------

``signoff sim -j 1 signoff/slice.toml slicer --corner C`` at attempt commit 393146f (never merged, not in the repository):

.. csv-table::
   :header: Corner, "Full swing, 1 / 0", "10 mV, 1 / 0"
   :widths: 30, 35, 35

   ss, 129.3 / 146.8 ps, 247.0 / 202.7 ps
   "ss, 0 °C", 126.3 / 151.0 ps, 243.8 / 205.9 ps
   tt, 98.6 / 103.8 ps, 180.6 / 147.0 ps

This meets the 150 ps target at ss with 3.2 ps to spare and misses it at ss and 0 °C by 1 ps, and
the 10 mV decisions stay as they were. The cost falls on the delay line. The slicer is also the
dummy slicer on taps E and L, so every tap carries 50% more slicer input capacitance, and the
reference node more as well. ``signoff sim -j 1 signoff/slice.toml delay --corner ss --samples 0``
at attempt commit 393146f (never merged, not in the repository) gives cell B at code 0 at 0.2860 UI (0.2732 UI before), 0.0015 UI inside the
specification's 0.2875 UI, and cell A's chosen code 1 at 0.2737 UI (0.2387 UI before). Cell B has no
faster code at ss, so this leaves the interval row almost no margin for mismatch or the drawn wiring
of the centre slicers. The early and late slicers in the drawn slicer_pair would also keep their 3
um pair, so centre and edge slicers would no longer be the same latch. The change was not carried
further.
