* a differential pair with its tail, a resistor chain and parallel capacitors
.subckt pair A B OUT OUTB VDD VSS
XMA OUT A TAIL VSS sg13_hv_nmos w=8u l=1u ng=2 m=1
XMB OUTB B TAIL VSS sg13_hv_nmos w=8u l=1u ng=2 m=1
XMT TAIL VDD VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
XR1 OUT RMID VSS rppd w=2e-6 l=20e-6 m=1 b=0
XR2 RMID VDD VSS rppd w=2e-6 l=20e-6 m=1 b=0
XC1 OUT VSS cap_cmim w=10e-6 l=10e-6 m=1
XC2 OUT VSS cap_cmim w=10e-6 l=10e-6 m=1
.ends
