slicer_decision_ss, attempt 2: wider tail and lighter set devices
=================================================================

Reason
------

After attempt 1 the full-swing 0 still waits for sp, which the reference device alone discharges at ss. A wider tail raises that device's current without loading the data and reference
inputs. The set PMOS (2 um, high threshold) are the largest gate load on sn and sp, and at half
their width they load those nodes less, while the 1 still had time in hand.

Change
------

On top of attempt 1, the tail is 14 um instead of 7 um, and both set PMOS are 1 um instead of 2 um.
The input pair, the latch and the precharge devices are unchanged. The change was made on branch
attempt/cold, never merged.

Results withdrawn
-----------------

The runs of this attempt were made at commits of an attempt branch that was never merged and are
not in the repository (985c82e, cae905c), so their figures are withdrawn and none is given here. The
change described above has not been rerun from a commit on main. The pending list holds that
rerun (attempt_runs), and the row stays open with this attempt counted as tried but not measured.
