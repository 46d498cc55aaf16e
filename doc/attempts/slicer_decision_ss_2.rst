slicer_decision_ss, attempt 2: wider tail and lighter set devices
=================================================================

Reason
------

After attempt 1 the full-swing 0 still waits for sp, which the reference device alone discharges in
84 to 91 ps at ss. A wider tail raises that device's current without loading the data and reference
inputs. The set PMOS (2 um, high threshold) are the largest gate load on sn and sp, and at half
their width they load those nodes less, while the 1 still had 20 ps in hand.

Change
------

On top of attempt 1, the tail is 14 um instead of 7 um, and both set PMOS are 1 um instead of 2 um.
The input pair, the latch and the precharge devices are unchanged. Commit cae905c on branch
attempt/cold.

Result
------

``signoff sim -j 1 signoff/slice.toml slicer --corner C`` at cae905c, with ``--at temp=0`` for the
cold point:

.. csv-table::
   :header: Corner, "Full swing, 1 / 0", "10 mV, 1 / 0", "Before (4f93b0f), 1 / 0"
   :widths: 22, 26, 26, 26

   ss, 149.3 / 149.0 ps, 271.3 / 199.3 ps, 123.2 / 173.8 ps
   "ss, 0 °C", 152.4 / 162.1 ps, 283.4 / 212.9 ps, 120.8 / 185.7 ps
   tt, 113.9 / 102.7 ps, 196.3 / 142.4 ps, 93.9 / 118.7 ps
   ff, 89.6 / 72.1 ps, 152.1 / 101.4 ps, 74.4 / 83.8 ps

Both full-swing decisions meet 150 ps at ss, by 0.7 ps and 1.0 ps. At ss and 0 °C the slicer takes
162.1 ps, which still misses, and the 10 mV 1 is 26 ps slower at ss than before.

The other benches that hold the slicer were run at cae905c with the commands below, without mismatch
samples unless stated. The figures before the change are the datasheet's, from runs at 2fe1da5,
unless a commit is named.

.. csv-table::
   :header: Bench and corner, At cae905c, Before
   :widths: 30, 35, 35

   "delay, tt (cell A / B)", "code 2, 0.2416 / code 1, 0.2444 UI", "0.2410 / 0.2444 UI"
   "delay, ss", "code 1, 0.2395 / code 0, 0.2739 UI", "0.2387 / 0.2732 UI"
   "delay, ff", "code 3, 0.2630 / code 2, 0.2463 UI", "0.2615 / 0.2455 UI"
   "phase, tt (inl / skew / min pulse)", "0.0019 / 0.0049 UI / 538.7 ps", "0.0020 / 0.0050 UI / 540.2 ps"
   "phase, ss", "0.0021 / 0.0063 UI / 529.0 ps", "0.0022 / 0.0065 UI / 530.9 ps"
   "phase, ff", "0.0016 / 0.0063 UI / 541.8 ps", "0.0015 / 0.0064 UI / 541.3 ps"
   "phase, ss and 0 °C, min pulse", 516.3 ps, 514.6 ps
   "zq, tt / ss / ff codes (pd / pu)", "51 / 64, 95 / 84, 32 / 49", same
   "delay, tt, 10 samples", 0.2345 to 0.2636 UI, "0.2341 to 0.2568 UI (4f93b0f)"
   "phase, tt, 10 samples (inl / skew / min pulse)", "0.0039 to 0.0110 / 0.0065 to 0.0158 UI / 531.2 to 539.2 ps", "0.0040 to 0.0113 / 0.0067 to 0.0163 UI / 532.7 to 540.0 ps"
   "lane, tt", "0 errors of 272 bits, eye 315.6 mV and 0.6855 UI, tap C 0.6615 UI", "same, tap C 0.6621 UI"
   "lane, tt, model errors (height / width)", 12.96 / 6.84 %, same
   "lane, tt, jtol_hf estimate", 0.273 UIpp, "0.281 UIpp (4f93b0f, blocks bench)"
   "lane, tt, receive energy", 1.431 pJ/bit, 1.382 pJ/bit

Commands: ``signoff sim -j 1 signoff/slice.toml delay --corner tt,ff --samples 0`` (and ss),
``signoff sim -j 1 signoff/slice.toml phase --corner tt,ff --samples 0`` (and ss), ``signoff sim -j
1 signoff/slice.toml zq --corner C``, ``signoff sim -j 1 signoff/slice.toml delay phase --corner tt
--samples 10`` and ``signoff sim -j 1 signoff/slice.toml lane --corner tt``. The figures at 4f93b0f
come from ``signoff sim -j 1 signoff/slice.toml delay --corner tt --samples 10`` and ``signoff sim
-j 1 signoff/slice.toml blocks --corner tt`` at that commit. The delay samples' upper end rose
because in samples 8 and 10 the falling edge became the worse one. Cell A's falling edge at code 2
in sample 8 moved from 0.2616 to 0.2636 UI, and the worse edges of the other samples moved by 0.0002
to 0.0020 UI. Every row that these benches hold is met. Commit 985c82e, the tip of branch
attempt/cold, carries this slicer with comments only changed (the same 149.3 / 149.0 ps at ss), and
a comment in slicer_pair that names the pair's own sizes.

Costs
-----

* The centre slicers' tails double the clock gate load on ck and ckb. phase_mux drew 1038.9 uW at tt
  against 989.9 uW, and the lane's receive energy at tt rose by 0.049 pJ/bit, against a stretch goal
  already missed.
* The centre slicers no longer share the early and late slicers' sizes. In a scratch configuration
  that put the slicer of 4f93b0f and this one side by side in the slicer_pair skew bench's deck at
  ss, the new slicer sampled 6.6 ps earlier for a rising data edge and 2.4 ps earlier for a falling
  one (0.0106 UI), which shifts the early and late windows about the centre sample by that much.
* The full-swing 1 at ss gave up 26 ps, and a 10 mV 1 takes 271.3 ps at ss against 245.6 ps.
