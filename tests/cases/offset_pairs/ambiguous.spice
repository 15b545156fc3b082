* both ends of the resistor chain renamed, so its inner fingers fit either unit
.subckt chain A B VSS
X0 net_1 net_2 VSS rppd l=20u w=2u
X1 net_2 net_3 VSS rppd l=20u w=2u
.ends
