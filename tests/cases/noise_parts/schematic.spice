* schematic of a small core
.subckt core OUT G1 D1 S1 VSS
XMA D1 G1 S1 VSS sg13_hv_nmos w=8u l=1u ng=2 m=1
XMB OUT G1 S1 VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
XR1 OUT MA VSS rppd w=2e-6 l=10e-6 m=1 b=0
XR2 MA MB VSS rppd w=2e-6 l=10e-6 m=1 b=0
XR3 MB MC VSS rppd w=2e-6 l=10e-6 m=1 b=0
XR4 MC S1 VSS rppd w=2e-6 l=10e-6 m=1 b=0
XC1 OUT VSS cap_cmim w=5e-6 l=5e-6 m=1
XC2 OUT VSS cap_cmim w=5e-6 l=5e-6 m=1
CW1 OUT VSS 10f m=1
.ends
