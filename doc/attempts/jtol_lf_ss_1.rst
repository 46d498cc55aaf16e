jtol_lf at ss, attempt 1: the filter depth
==========================================

What was tried
--------------

With eight seeds and the corner's loop latency of 15 bits, the 0.5 MHz tolerance at ss falls
below the specified 2 UIpp at the depth the model trains. The depth is the one free setting of the
loop in mission mode, so the first attempt is to take each depth in turn and look for one that
holds both the 0.5 MHz and the 50 MHz rows. The blocks bench already runs all three.

Results
-------

``signoff sim -j 1 --out build/runs/blocks_ss signoff/slice.toml blocks --corner ss`` at commit
d219719, 455 CPU seconds. Each figure is the worst of seeds 1 to 8.

.. csv-table::
   :header: D, "jtol at 0.5 MHz", "jtol at 50 MHz", "Rows"
   :widths: 10, 25, 25, 40

   1, 2.737 UIpp, 0.095 UIpp, "0.5 MHz met, 50 MHz missed"
   2, 1.956 UIpp, 0.216 UIpp, "0.5 MHz missed by 0.044 UIpp, 50 MHz met"
   3, 1.856 UIpp, 0.245 UIpp, "0.5 MHz missed, 50 MHz met"

Why it fell short
-----------------

No depth holds both rows. At D = 1 the loop steps on every update, and with 15 bits from the
update's last bit to the step the phase hunts by a step either way, which the 50 MHz jitter rides
through. At D = 2 the loop slews at a step every 32 bits, 3.9e-3 UI a bit, twice the jitter's
steepest slope of 1.96e-3 UI a bit at 2 UIpp, but each step comes up to 32 bits of votes and
15 bits of latency after the edge moved, and the loop dithers over a step of 0.125 UI besides, so
the weakest seed (5) loses its margin at 1.956 UIpp. The model trains D = 2, the depth with the larger smaller margin.
