.subckt slicer_pair ine inl ref clk oute outl vdd vss
xearly ine ref clk oute earlyb vdd vss slicer
xlate inl ref clk outl lateb vdd vss slicer
.ends slicer_pair
