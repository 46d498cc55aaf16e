slicer_decision_ss, attempt 1: stronger direct pull-downs
=========================================================

Starting point
--------------

The slicer bench (800 MHz clock through 200 Ohm with 50 ps edges, inputs through 600 Ohm, a deser4
data input and 5 fF on outp) gives a full-swing 1 in 123.2 ps and a 0 in 173.8 ps at ss, and 185.7
ps for a 0 at ss and 0 °C, against the design target of 150 ps at ss. Runs: ``signoff sim
signoff/slice.toml slicer --corner ss`` and the same with ``--at temp=0``, at commit 4f93b0f.

A scratch run with the inner nodes written out, never committed, pointed at the cause. A full-swing
0 puts 0 V on inp, so only the reference device, with VDD/2 on its gate, pulls the tail, and the
falling output then waits for the inverter after sp and for the pull-down against the hold PMOS.
The lane's centre slicers see the same case, tap C at the rails against the bias cell's VDD/2. The
scratch run's times are withdrawn, since no committed run made them.

Change
------

The direct pull-downs are twice as wide (1.7 um), and the inverters that drive them have 2.2 um PMOS
against the same 0.42 um NMOS, so they trip high and start early in the fall of sn or sp. The change was
made on branch attempt/cold, never merged.

Results withdrawn
-----------------

The runs of this attempt were made at commits of an attempt branch that was never merged and are
not in the repository (018df43), so their figures are withdrawn and none is given here. The
change described above has not been rerun from a commit on main. The pending list holds that
rerun (attempt_runs), and the row stays open with this attempt counted as tried but not measured.
