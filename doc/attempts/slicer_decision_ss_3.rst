slicer_decision_ss, attempt 3: wider input pair
===============================================

Reason
------

A full-swing 0 is decided by the reference device alone, with VDD/2 on its gate, and sp takes
the same time to fall at ss whatever the output stage does (see attempt 1). A wider input pair gives that
device more current without a larger clock load.

Change
------

The stronger direct pull-downs of attempt 1, and the input pair at 4.5 um instead of 3 um, still low
threshold and 0.15 um long. The change was made on branch attempt/cold, never merged.

Results withdrawn
-----------------

The runs of this attempt were made at commits of an attempt branch that was never merged and are
not in the repository (393146f), so their figures are withdrawn and none is given here. The
change described above has not been rerun from a commit on main. The pending list holds that
rerun (attempt_runs), and the row stays open with this attempt counted as tried but not measured.
