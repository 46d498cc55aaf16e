.subckt slicer_pair ine inl ref clk oute outl vdd vss
xearly ine ref clk oute earlyb early_sn early_sp vdd vss slicer
xlate inl ref clk outl lateb late_sn late_sp vdd vss slicer
.ends slicer_pair
