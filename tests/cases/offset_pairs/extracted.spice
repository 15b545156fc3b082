* the same cell as an extraction writes it: fingers, lower-case inner nets,
* a renamed net in the resistor chain, a swapped finger and a dummy
.subckt pair A B OUT OUTB VDD VSS
X0 OUT A tail VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u
X1 tail A OUT VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u
X2 OUTB B tail VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u
X3 OUTB B tail VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u
X4 tail VDD VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=2u
X5 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u
X6 net_3_7_1 VDD VSS rppd l=20u w=2u
X7 OUT net_3_7_1 VSS rppd l=20u w=2u
X8 OUT VSS cap_cmim l=10u w=10u
X9 VSS OUT cap_cmim l=10u w=10u
Cw0 OUT VSS 1f
.ends
