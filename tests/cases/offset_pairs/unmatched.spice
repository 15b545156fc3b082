* a finger of a length that no device has
.subckt pair A B OUT OUTB VDD VSS
X0 OUT A tail VSS sg13_hv_nmos w=8u l=1.5u
X2 OUTB B tail VSS sg13_hv_nmos w=8u l=1u
X4 tail VDD VSS VSS sg13_hv_nmos w=4u l=2u
X6 RMID VDD VSS rppd l=20u w=2u
X7 OUT RMID VSS rppd l=20u w=2u
X8 OUT VSS cap_cmim l=10u w=20u
.ends
