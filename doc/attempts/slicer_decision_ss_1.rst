slicer_decision_ss, attempt 1: stronger direct pull-downs
=========================================================

Starting point
--------------

The slicer bench (800 MHz clock through 200 Ohm with 50 ps edges, inputs through 600 Ohm, a deser4
data input and 5 fF on outp) gives a full-swing 1 in 123.2 ps and a 0 in 173.8 ps at ss, and 185.7
ps for a 0 at ss and 0 °C, against the design target of 150 ps at ss. Runs: ``signoff sim
signoff/slice.toml slicer --corner ss`` and the same with ``--at temp=0``, at commit 4f93b0f.

A scratch run with the inner nodes written out gave the cause. A full-swing 1 puts VDD on inp, and
sn falls 44 ps after the clock. A full-swing 0 puts 0 V on inp, so only the reference device, with
VDD/2 on its gate, pulls the tail, and sp falls only after 83.5 ps. The falling output then waits 39
ps for the inverter after sp and 52 ps for the 0.85 um pull-down against the hold PMOS. The lane's
centre slicers see the same case, tap C at the rails against the bias cell's VDD/2.

Change
------

The direct pull-downs are twice as wide (1.7 um), and the inverters that drive them have 2.2 um PMOS
against the same 0.42 um NMOS, so they trip high and start early in the fall of sn or sp. Commit
at attempt commit 018df43 (never merged, not in the repository) on branch attempt/cold.

Result
------

``signoff sim -j 1 signoff/slice.toml slicer --corner C`` at attempt commit 018df43 (never merged, not in the repository), with ``--at temp=0`` for the
cold point:

.. csv-table::
   :header: Corner, "Full swing, 1 / 0", "10 mV, 1 / 0", "Full swing 0 before (4f93b0f)"
   :widths: 22, 26, 26, 26

   ss, 129.9 / 163.7 ps, 269.4 / 220.0 ps, 173.8 ps
   "ss, 0 °C", 127.0 / 178.5 ps, 276.8 / 235.4 ps, 185.7 ps
   tt, 98.6 / 112.3 ps, 193.3 / 157.2 ps, 118.7 ps
   ff, 77.8 / 78.6 ps, 152.6 / 110.9 ps, 83.8 ps

The output stage gained 17 ps, but the wider inverter gates load sn and sp, which now fall 7 ps
later, and a 10 mV 1 takes 24 ps longer at ss. The StrongARM's own 84 to 91 ps for a 0 remains, so
the 0 stays 14 ps above the target at ss.
