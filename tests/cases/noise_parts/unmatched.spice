* core, extracted, with a finger of a length that the schematic lacks
.subckt core OUT G1 D1 S1 VSS
X0 D1 G1 S1 VSS sg13_hv_nmos w=4u l=1u
X1 s1 G1 D1 VSS sg13_hv_nmos w=4u l=1u
X2 OUT G1 s1 VSS sg13_hv_nmos w=4u l=2u
X3 net_7 net_8 VSS rppd l=10u w=2u
X4 net_8 net_9 VSS rppd l=10u w=2u
X5 OUT net_7 VSS rppd l=10u w=2u
X6 net_9 s1 VSS rppd l=10u w=2u
X7 OUT VSS cap_cmim l=5u w=5u
X8 OUT G1 S1 VSS sg13_hv_nmos w=4u l=3u
.ends core
