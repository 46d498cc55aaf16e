.subckt bias vmid vhalfq nbias vdd vddq vss
emid vmid vss vdd vss 0.5
ehalf vhalfq vss vddq vss 0.5
enb nbias vss vdd vss 0.4
.ends bias
