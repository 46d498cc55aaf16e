jtol_hf_stretch, attempt 2: filter depth weighed against the stretch goal
==========================================================================

What was tried
--------------

The filter depth D is a trained code that the model chooses at each corner. Until now it took the
depth whose smaller margin against the two specified rows (2.0 UIpp at 0.5 MHz, 0.15 UIpp at
50 MHz) was largest. That rule picked D = 1 at every corner, because the 0.5 MHz margin of D = 1 is
large, although D = 1 has the lowest 50 MHz tolerance. The loop cannot follow 50 MHz jitter, and a
deeper filter takes fewer steps in response to it (see attempt 1).

The new rule keeps only the depths that meet both specified rows, and among them takes the one
whose smaller margin is largest when 50 MHz is measured against the 0.25 UIpp stretch goal, D = 2
on a tie. Where no depth meets both rows the old rule stands. The architecture allows D = 1, 2
and 3 and names D = 2 as the default, and the RTL programs it through LOOP. The Vref target is the
vertical centre again (attempt 1 reverted in commit d83db69), and the tolerance search is as
before.

The change is at attempt commit 9bbf913 (never merged, not in the repository) on branch attempt/jtol-hf (model/estimates.py and its tests).

Results
-------

``signoff sim signoff/slice.toml blocks --corner C`` at attempt commit 9bbf913 (never merged, not in the repository), for C in tt, ss and ff.
The RTL trained at the model's depth at every corner.

.. csv-table::
   :header: Corner, D, "jtol_hf, threshold up / down", jtol_hf, "jtol_lf (D = 1 before)", "Closest approach at 2 UIpp"
   :widths: 10, 6, 24, 12, 20, 20

   tt, 2, "0.352 / 0.320 UIpp", 0.320 UIpp, 2.539 UIpp (2.773), 0.1467 UI
   ss, 2, "0.312 / 0.227 UIpp", 0.227 UIpp, 2.422 UIpp (3.148), 0.1445 UI
   ff, 2, "0.422 / 0.336 UIpp", 0.336 UIpp, 2.320 UIpp (2.953), 0.1513 UI

The rule chose D = 2 at every corner. D = 3 gives 0.312, 0.320 and 0.344 UIpp at 50 MHz, but its
0.5 MHz tolerance (1.641, 1.906 and 1.469 UIpp) misses the specified row, so it is not a
candidate. The closest approach is the tracking budget's, the shorter interval less the jitter
slope times (D M + 16), against 0.10 UI needed, and it was 0.176 to 0.183 UI at D = 1.

Other rows
----------

jtol_hf rose at every corner and stays met. jtol_lf fell by 0.23 to 0.73 UIpp and stays met. The
lane's codes change only in D, from 1 to 2 at every corner, and the ZQ, Vref, trim and phase codes
did not move. The model's pad eye does not depend on D, so the model agreement rows are unchanged
(the lane was not run).

Why it fell short
-----------------

At ss the threshold 33 mV below the eye centre limits D = 2 to 0.227 UIpp, so the row is still
missed at ss, while tt and ff now clear it by 0.07 and 0.09 UIpp. The cost is margin at 0.5 MHz.
The datasheet's sweeps (section Sweeps) show that at D = 2 a 33 mV threshold error takes the
0.5 MHz tolerance at ss below 2 UIpp (1.73 UIpp at an interval of 0.25 UI in the sweep of the
present receiver at commit 9d53bd4, and 1.84 UIpp in the earlier sweep made before its trip
replica), where D = 1 stays above it. The 0.5 MHz row is judged at the slice's own
threshold and stays met, but at D = 2 it depends more on the rx_amp offset and the Vref error
staying small.
