# zebra-capture

zebra-capture is the data slice of a DDR4-style memory-controller PHY on SKY130 (sky130A): one
DQ bit with its strobe at 1.6 Gb/s, in transistors, with ZQ calibration and logic for a byte of
eight bits to follow. It recovers read data by bang-bang phase selection over sixteen DLL taps,
with a detection interval made of the slice's own delay cells, and it takes the interval's spread
and the phase quantisation from its own transistors.

```
 PRBS7 -> dram_drv 34R --[channel]-- pad_esd + driver (ODT 60R) -> rx_amp (vs vref_dac) -> tap E -+- delay_cell -> tap C -+- delay_cell -> tap L
                                                                                                 |                      |                      |
 dqs_t/c -> dram_drv --[channel x2]-- pad_esd x2 + ODT -> rx_amp (diff) -> DLL reference load    early slicer    even/odd slicers          late slicer
 DLL taps p0..p15, 800 MHz -------------------------> phase_mux (Gray select) -> ck, ckb ---------+----------------+----------------------+
                                                                              div4 -> rclk, deser4 x4 -> 16 bits at 200 MHz
```

## Results

Each figure names the run that made it. All figures come from schematic netlists (no block is
drawn yet) with the kit's models, through `signoff sim` or `signoff run` on
signoff/slice.toml.

RESULTS_TABLE

Rows that are not met, and every part of the specification that is not built yet, are listed in
signoff/pending with their reasons.

## Use

```
make lane     # long-channel transistor lane at typical: errors, bits, eye; writes doc/plots/eye_tt.png
make test     # pytest, then signoff run on every configuration in signoff/
```

`make lane-short` runs the short channel, and `make channel-plot` redraws the channel loss plot.

## Tools

The project needs ngspice (45), the sky130A PDK under `$PDK_ROOT`, Python 3 with the packages
pinned in requirements.txt, and `signoff`, the sign-off command installed on this kind of
machine, which runs the benches at every corner and judges each figure against the locked
limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list. `.ci/run` installs the Python packages
in a virtual environment, prints the pending list and runs `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf subcircuits (one block a file) and the parents driver, delay_line, rx_slice, dq_slice |
| bench/ | command benches, the channel deck, bench parts (channels, DRAM end, DLL taps) and behavioural views for debugging |
| model/ | code-choice rules (trim, Vref, phase) |
| signoff/ | sign-off configuration, locked limits copy, pending list |
| tests/ | pytest cases (cases/ written here) |
| doc/ | datasheet, design review, design failures, plots |
