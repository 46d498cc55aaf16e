jtol_lf at ss, attempt 2: the detection interval and the update period
======================================================================

What was tried
--------------

The loop's margin at low frequency is the time an edge may lag inside the detection interval
before it reaches a sample, so a longer interval should buy 0.5 MHz tolerance. The update period M
is the other setting of the loop filter, and the LOOP register offers 8, 16 and 32 bits. The
model's interval sweep at ss sets both delay cells to each interval for either edge and runs the
eight-seed scan at every M and D.

Results
-------

``python3 model/sweep.py --params build/model/slice_ss_long.json --out doc/plots/jtol_ss`` at
commit d219719, on the slice of ``signoff sim -j 1 --out build/runs/blocks_ss signoff/slice.toml
blocks --corner ss`` at the same commit, 1,319 CPU seconds (doc/plots/jtol_ss_interval.csv). The
0.5 MHz figure is at the slice's own Vref and the 50 MHz figure at the worse of Vref 42.5 mV above
and below the eye centre, both the worst of seeds 1 to 8.

.. csv-table:: ss, 0.5 MHz and 50 MHz tolerance in UIpp
   :header: Interval, "M = 16, D = 1", "M = 16, D = 2", "M = 16, D = 3", "M = 8, D = 2"
   :widths: 12, 22, 22, 22, 22

   0.2125 UI, "1.844, 0.148", "1.388, 0.271", "1.131, 0.241", "1.606, 0.184"
   0.25 UI, "2.531, 0.108", "1.944, 0.261", "1.388, 0.274", "2.100, 0.184"
   0.2875 UI, "3.288, 0.098", "2.719, 0.220", "2.025, 0.221", "2.444, 0.184"
   0.30 UI, "3.494, 0.086", "2.200, 0.200", "2.188, 0.194", "2.419, 0.191"

At the built trims (cell A 0.2513 and 0.2723 UI, cell B 0.2677 and 0.2628 UI at code 1) the
blocks bench gives 1.956 and 0.216 UIpp at M = 16 and D = 2 (attempt 1).

Why it fell short
-----------------

An interval near 0.2875 UI would hold the row at M = 16 and D = 2, but the trim cannot reach it at
ss. Code 1 gives 0.2513 UI on cell A's shorter edge and code 2 gives 0.2997 UI, above the
0.2875 UI limit of the interval rows, and ten mismatch samples at ss already spread from 0.2216 to
0.2756 UI about code 1, so a target moved up by 0.03 UI would put samples over the limit. A finer
trim is a change to delay_cell, its layout and its rows. M = 8 with D = 2 holds both rows from
0.25 UI up, but the specification sets the loop to update every 16 bits.
