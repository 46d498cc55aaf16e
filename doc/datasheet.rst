zebra-capture datasheet
=======================

zebra-capture is the data slice of a DDR4-style memory-controller PHY on SKY130 (sky130A). One
DQ bit and its strobe run at 1.6 Gb/s (UI = 625 ps). The read path terminates the pad with the
slice's own pull-up legs, compares the pad with a trained Vref in a continuous-time amplifier
(rx_amp), and delays the result through a short line of switched-load inverter cells whose taps
E, C and L feed four StrongARM slicers. A 16:1 phase selector picks one of sixteen 800 MHz DLL
taps as the slicers' clock ck, and ckb is the tap eight steps on. The centre slicers sample tap C
on ck (even bits) and ckb (odd bits). The early and late slicers sample taps E and L on ck, so
they look one delay cell (the detection interval, 0.25 UI) either side of the centre sample. Each
slicer stream is deserialised 1:4 to rclk at 200 MHz.

Every figure below names the run that made it. Figures from transistors come from the schematic
netlists of cells/ with the kit's device models. No block is drawn yet, and no figure comes from
an extracted layout or from the model.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Run
   * - PRBS7 errors, long channel, tt
     - 0 of 272 bits (even 0, odd 0)
     - 0 errors, 254 bits or more
     - lane at tt
   * - PRBS7 errors, short channel, tt
     - 0 of 272 bits
     - 0 errors, 254 bits or more
     - lane_short at tt
   * - PRBS7 errors, long channel, ss and ff
     - 0 of 272 bits at each (even 0, odd 0)
     - 0 errors, 254 bits or more
     - lane at ss, lane at ff
   * - Eye at the receiver pad, long channel
     - 321.3 mV, 0.6895 UI (tt); 302.9 mV, 0.6857 UI (ss); 339.6 mV, 0.6924 UI (ff)
     - 200 mV, 0.55 UI
     - lane at each corner
   * - Eye width at tap C, long channel
     - 0.6613 UI (tt), 0.6605 UI (ss), 0.6461 UI (ff)
     - printed
     - lane at tt
   * - Receive energy
     - 1.474 (tt), 1.267 (ss), 1.771 (ff) pJ/bit
     - 1.0 pJ/bit (stretch)
     - lane at tt
   * - Codes chosen, long channel
     - tt: ODT 73, Vref 33, trims 2 and 1, phase 3; ss: ODT 98, Vref 33, trims 1 and 0, phase 4;
       ff: ODT 57, Vref 33, trims 3 and 2, phase 3
     -
     - lane at each corner
   * - Codes chosen, short channel, tt
     - ODT 73, Vref 33, trim A 2, trim B 1, phase 5
     -
     - lane_short at tt
   * - Channel loss at 800 MHz, 40 Ohm ports
     - 2.9995 dB (short), 7.9996 dB (long)
     - 2.85 to 3.15 dB, 7.6 to 8.4 dB
     - channel
   * - Detection interval after trim
     - 0.2356 to 0.2611 UI over tt, ss and ff; 0.2301 to 0.2649 UI in 10 mismatch samples at tt
     - 0.2125 to 0.2875 UI
     - delay
   * - Phase selector INL
     - 0.0017 UI (ss); 0.0068 UI worst of 10 samples
     - 0.1 UI
     - phase
   * - ck/ckb skew beyond half a period
     - 0.0023 UI (ff); 0.0112 UI worst of 10 samples
     - 0.02 UI
     - phase
   * - Shortest ck or ckb pulse while stepping
     - 531.7 ps (ss)
     - 500 ps
     - phase
   * - rx_amp offset against Vref
     - -12.5 to +15.5 mV in 10 samples
     - plus or minus 25 mV
     - rx

The runs are ``signoff sim signoff/slice.toml lane --corner C`` at tt, ss and ff,
``signoff sim signoff/slice.toml lane_short --corner tt``, and
``signoff sim signoff/slice.toml channel delay rx phase`` at every corner with the mismatch
samples that the rows ask for. The eye rows are specified on extracted transistors at ss; no
block is drawn yet, so every figure here is from the schematic. The ZQ rows, the model's rows, the logic and the flow are not built yet, and the pending list says so.

Known shortfalls, measured and not yet mended: the pad carries about 0.87 pF at tt (the driver's
legs 635 fF, the clamps and pad plate 200 fF, wire 30 fF), where the channels were specified with
200 fF at each end; the receive energy is 1.47 pJ/bit against the 1.0 pJ/bit stretch goal, with
phase_mux at about 1.0 mW of it; rx_amp's duty-cycle error reaches 0.149 UI in one mismatch sample
against 0.03 UI in the timing budget; and the slicer decides in 157 to 171 ps at ss for a full
swing input against VDD/2, against a 150 ps target.

Simulation settings
~~~~~~~~~~~~~~~~~~~

Lane decks use Gear integration, the KLU solver, reltol = 5e-3, abstol = 1e-10 A and
vntol = 10 uV, with a 20 ps largest step. With the default tolerances the lane needed 7 to 14
Newton iterations a time point once data moved, and would not fit in a CI run. Block benches use
their own settings, written in each bench.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Function
   * - pad_esd
     - pad vddq vss
     - ESD diodes to both rails and pad metal, 200 fF at 0.5 VDDQ
   * - drv_leg_pd, drv_leg_pu
     - pad on c0..c6 vddq vss
     - one 240 Ohm leg, poly resistor and seven binary MOS fingers with their gates
   * - driver
     - see cells/driver.spice
     - six pull-down and six pull-up legs; ODT is four pull-up legs (60 Ohm)
   * - bias
     - vmid vhalfq nbias vdd vddq vss
     - VDD/2 and VDDQ/2 references and the rx_amp bias
   * - vref_dac
     - vref c0..c5 vddq vss
     - 64-tap poly ladder, 0.40 to 0.95 VDDQ
   * - rx_amp
     - inp inn out nbias vdd vss
     - NMOS-input receiver, DQ against Vref and DQS_t against DQS_c
   * - delay_cell
     - in out t0 t1 vdd vss
     - two inverters with switched MOS loads, 2-bit trim
   * - delay_line
     - see cells/delay_line.spice
     - taps E, C, L with dummy loads
   * - slicer, slicer_pair
     - inp inn clk outp outn vdd vss; ine inl ref clk oute outl vdd vss
     - StrongARM latch with NAND SR latch
   * - phase_mux
     - p0..p15 s0..s3 ck ckb vdd vss
     - 16:1 selector for ck and ckb, Gray select retimed on ck
   * - div4
     - ck rst rclk vdd vss
     - divide by four with reset
   * - deser4
     - d ck rclk q0..q3 vdd vss
     - 1:4 shift and parallel load
   * - rx_slice, dq_slice
     - see cells/
     - the receive path, and the DQ pad with driver, termination and receive path

Measurements
------------

Lane
~~~~

The lane bench (bench/lane.py) drives the DRAM end (34 Ohm behind a PWL source between VSS and
VDDQ, 80 ps 20-80% edges, 200 fF) with PRBS7 (x^7 + x^6 + 1, seed all ones) at 1.6 Gb/s, starting
3 ns into the run. The DQS pair toggles every UI with edges aligned to the data, each on its own
channel, pad, ODT and rx_amp. The sixteen DLL taps (bench part dll_taps) rise at the DQS timebase
plus k x 78.125 ps, behind 200 Ohm with 50 ps edges. Static codes reach the slice through 1 kOhm.

The first 32 bits are settling bits. The deserialiser outputs are read once an rclk period,
2.5 ns after each rising rclk edge, and only reads later than 32 UI plus 12 ns after the first
bit count, so that every compared bit was sent after the settling bits. Each read gives eight
bits in time order: even q0, odd q0, even q1, odd q1 and so on. The compared bits are aligned once
to the PRBS7 sequence at the offset with the fewest errors, and every mismatch after that is an
error. Errors on even (ck) and odd (ckb) bits are counted apart. The lane compares at least 254
bits, two full PRBS7 periods, and prints the count it compared.

The eye at the receiver pad is measured from the settling bits' end to 1 ns before the end of the
run, around the Vref DAC's output voltage. Its width is one UI less the spread of the pad's
crossings of Vref, folded onto one UI. Its height is taken at the middle of the open part, as the
tallest window centred on Vref that no sample enters: twice the smaller of the lowest sent one
above Vref and the highest sent zero below it, with the samples aligned once to the PRBS7
sequence by correlation. The tap C eye width is measured the same way around VDD/2.

rx_energy_pj_per_bit is the energy drawn from the receive path's own VDD and VDDQ supplies (bias,
vref_dac, both rx_amp, the delay line, the four slicers, phase_mux, div4 and four deser4) from the
end of the settling bits to the end of the run, per bit sent in that time. Termination and the
DRAM end are excluded.

Codes
~~~~~

The lane chooses its codes at its own corner before the PRBS run, by this procedure:

1. ODT: the pull-up leg table (resistance at 0.5 VDDQ against code, simulated) gives the code
   nearest 240 Ohm, so four legs give 60 Ohm.
2. Vref: the DQ pad alone (DRAM end, channel, pad_esd, driver with ODT on) carries 32 settling
   bits and two PRBS7 periods. At the centre of the pad eye, the level midway between the lowest
   one and the highest zero is the target, and the Vref DAC table (simulated, code against
   output) gives the nearest code.
3. Trims: each delay cell takes the code whose interval is nearest 0.25 UI.
4. Phase: a short lane run at phase code 0 gives the tap C eye centre and a ck rising edge. The
   code whose ck edge lands nearest the eye centre, modulo one UI, is taken, the lower of two
   equal codes.

The lane also accepts codes from outside (``--codes odt,vref,trim_a,trim_b,phase``) without
edits, which is how the model and the logic will hand over trained codes.
