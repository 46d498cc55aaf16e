.subckt delay_line tap_e tap_c tap_l t0a t1a t0b t1b vdd vss
* Every tap must see one delay_cell input and two slicer inputs. The parent attaches the rx_amp output
* and the early slicer (slicer_pair ine) to tap_e, the even and odd centre slicers (slicer inp) to tap_c,
* and the late slicer (slicer_pair inl) to tap_l. The dummies below make up the rest.

* cells
* Cell b's input is cell a's output, whose edges are two to three times slower than the 36 ps that
* rx_amp gives tap e, and a slow input edge lengthens a cell by a code step. The resistor slows cell a's
* input to match, so that the two cells share one code table.
xslew tap_e in_a vss sky130_fd_pr__res_high_po w=0.35 l=2  $ 2.95 kohm at tt with its heads
xcell_a in_a tap_c t0a t1a vdd vss delay_cell
xcell_b tap_c tap_l t0b t1b vdd vss delay_cell

* dummy cell on tap l
* It takes cell b's code so that its input load matches cell b's. Its output carries only its wire. A tap's
* load there (an end cell and two slicer inputs) took a quarter of the line's power and moved none of cell b's
* intervals at tt.
xdummy_cell tap_l dummy_out t0b t1b vdd vss delay_cell

* dummy slicer inputs
* With its clock and inn tied low, a slicer loads a tap less than a clocked one (about 0.008 ui of interval
* each), so taps c and l differ a little and the two cells' own trims take it up.
xdummy_e tap_e vss vss dummy_e_p dummy_e_n dummy_e_sn dummy_e_sp vdd vss slicer
xdummy_l tap_l vss vss dummy_l_p dummy_l_n dummy_l_sn dummy_l_sp vdd vss slicer

* wire loads
cw_tap_e tap_e vss 5f  $ wire load, about 40 um of met2 to the slicers
cw_tap_c tap_c vss 5f
cw_tap_l tap_l vss 5f
cw_dummy_out dummy_out vss 5f

.ends delay_line
