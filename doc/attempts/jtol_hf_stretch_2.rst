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
vertical centre again (attempt 1 reverted), and the tolerance search is as
before.

The change was made on branch attempt/jtol-hf, never merged, (model/estimates.py and its tests).

Results withdrawn
-----------------

The runs of this attempt were made at commits of an attempt branch that was never merged and are
not in the repository (9bbf913, d83db69), so their figures are withdrawn and none is given here. The
change described above has not been rerun from a commit on main. The pending list holds that
rerun (attempt_runs), and the row stays open with this attempt counted as tried but not measured.
