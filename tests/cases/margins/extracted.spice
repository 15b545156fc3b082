* a cell numbered as an extraction would, with a dummy and a resistor
.subckt core IN OUT VDD VSS
X0 mid IN VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u
X1 mid mid VDD VDD sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=8u l=1u
X2 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u
X3 OUT VSS VSS rppd l=10u w=2u
.ends
.subckt other A B
X0 B A B B sg13_hv_nmos w=1u l=1u
.ends
