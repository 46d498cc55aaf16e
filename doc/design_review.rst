Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the
plan, and who worked concrete cases through it by reading. A second reading of the plan and the
specification later added cases R1 to R4. Each finding below is kept with the test or run that
covers it. A test that is not built yet is marked as not run yet, and the part stays on the
pending list.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A word slip of two bits on each phase wrap drops or repeats bits, because div4 and the
       deserialisers count the same ck edges that sample the bits, so a wrap moves rclk but no bit.
     - serious
     - No bit slip. The word alignment is set once at training, and a four-entry ring buffer
       absorbs rclk's movement against wclk. The wrap count drives the drift flag.
     - Logic bench drift case, three wraps each way, every word checked by index at a fixed wclk
       cycle. Not run yet (logic not built).
   * - 2
     - With one pull-down replica the pull-up search runs on the ZQ pad, which RZQ holds near
       0.667 VDDQ, so the comparator never flips and ODT keeps its reset code.
     - serious
     - A second pull-down replica under the pull-up replica on an inner node, with the comparator
       steered between pad and inner node.
     - zq_cal deck at ss and ff, and ron_pd_ohm and odt_ohm on the blocks bench. Not run yet
       (zq_cal not built).
   * - 3
     - The 50 MHz budget subtracted the sample offset once. An offset closes the near side of the
       eye, so it costs twice its size; recounted, 0.12 UIpp was left against 0.15.
     - serious
     - One-sided budget with DNL at most 0.03 UI, rx_amp duty-cycle error and ISI at most
       0.03 UIpp and aperture at most 0.02 UIpp, leaving 0.19 UIpp. Training hands over the
       median code visited after lock.
     - Model unit test (eye width W with offset d gives W - 2d for both signs of d) and jtol_hf
       at ss. Not run yet (model not built).
   * - 4
     - The odd bits are sampled by ckb, which no early/late slicer watches. The INL row alone
       allows 0.2 UI between the ck and ckb paths, enough to fail the odd bits.
     - serious
     - Matched ck and ckb paths with skew beyond half a period of at most 0.02 UI. The model uses
       the measured ckb edges.
     - Rows phase_skew and phase_skew_mismatch of the phase bench, and the lane's
       errors_even_long and errors_odd_long, counted apart.
   * - 5
     - At M = 16 and D = 3 the loop slews 2.6e-3 UI a bit against a 1.96e-3 UI slope, and with
       the interval at its low limit the edge comes within 0.087 UI of the sample, where 0.10 is
       needed.
     - serious
     - M stays 16. D is the model's choice, 2 by default, with the slope times (D M + 16) kept
       0.10 UI inside the interval.
     - Model sweep of jtol_lf at ss with the interval at 0.2125 and 0.2875 UI for D = 1, 2, 3,
       and the loop latency measured in the logic bench. Not run yet (model and logic not built).
   * - 6
     - A 5-bit ZQ code has an LSB near 4.9% of a leg at ff, and with the pull-up searched against
       a low pull-down, ODT lands near 54 Ohm.
     - serious
     - 7-bit codes with an LSB of at most 1.5% of a leg at ff, and a ZQ budget of 6% in all.
     - Blocks bench at ff printing odt_ohm and the LSB at the chosen code, and a logic case with
       RZQ 2.5% high. Not run yet (zq_cal and logic not built). The leg tables of the legs
       bench part give the LSB at each corner.
   * - 7
     - The select retime path can land the tap switch after 547 ps, where the two taps differ,
       and make a runt pulse that upsets div4. The lane never steps its code, so it can't see this.
     - moderate
     - The switch lands 0.1 to 0.5 ns after the selected tap falls at every corner.
     - Row phase_glitch: the shortest ck or ckb pulse while stepping up, down and across 15 to 0,
       at every corner, with the select's arrival swept over a whole ck period (case R2).
   * - 8
     - A ZQ search that ran out of range restored the reset code in place of the end code, which
       is the nearest to 240 Ohm.
     - moderate
     - Keep the end code and set zq_range. Size the legs so that the crossing lies in the inner
       80% of the range at ss and ff.
     - Logic case whose leg table falls 4% short. Not run yet (logic not built).
   * - 9
     - The ZQ time-out could never fire, because range exhaustion always came first.
     - moderate
     - Each step waits for comparator-valid. The time-out guards a comparator that never
       resolves, and ZQ_LIMIT resets above the full search length.
     - Logic cases with RZQ open and with valid held low, and a logic fault that disables the
       counter. Not run yet (logic not built).
   * - 10
     - Peak-distortion analysis on the tap C pulse shows a false eye of almost 1 UI, because
       rx_amp clips, and would hand over a phase up to 0.25 UI off centre.
     - moderate
     - Peak-distortion analysis at the pad only. Tap timing is the pad's crossing spread moved by
       rx_amp's delay and duty-cycle tables.
     - The lane prints tap_c_eye_width_ui beside the pad eye. The model's figure beside it and the
       margin scan at the trained code plus and minus two steps are not run yet (model not built).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The read loop goes on tracking during writes. The slicers see the slice's own write edges,
       so about 64 write bits can move the code two steps (0.25 UI), and the next read starts
       with almost no margin.
     - serious
     - A read-data-valid input, aligned to the captured bits, freezes the early/late counts, the
       filter and the phase code outside read data.
     - Logic bench case read, long write, read. Not run yet (logic not built); listed as
       review_read_valid.
   * - R2
     - A select bit that lands in the retime flop's aperture resolves late, the switch lands after
       the 0.5 ns limit, and a runt pulse makes div4 miscount for good.
     - serious
     - A synchroniser stage clocked by the selected ck ahead of the falling-edge retime flop.
     - The phase bench sweeps the select's arrival over one whole ck period, and phase_glitch is
       the worst over all arrivals.
   * - R3
     - rx_amp offset and Vref error (up to 33 mV together) are missing from the timing budget and
       from jtol_hf. Slicing 33 mV off centre in a 100 mV half-eye costs 0.06 to 0.09 UI a side.
     - serious
     - The timing budget includes the offset, and jtol_hf is computed at the worse of plus and
       minus 33 mV. A per-bit offset or Vref trim is added if it falls short.
     - Model budget and jtol_hf at both signs. Not run yet (model not built); listed as
       review_offset_budget. The rx bench's offset_mv gives the receiver's part.
   * - R4
     - Training fixes each bit's offset within a word but not the word, so two DQ bits whose
       dividers start two bits apart deliver words one apart in the same wclk cycle.
     - serious
     - Training also sets each bit's ring pointer in whole words from the known pattern position.
     - Logic bench with the eight dividers started in different states and one common expected
       wclk cycle. Not run yet (logic not built); listed as review_word_pointer.
