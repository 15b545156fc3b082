* drain and source of XM1 exchanged
.subckt pair AVDD VSS IN OUT VBN
XM1 TAIL IN OUT VSS sg13_hv_nmos w=20u l=1u ng=2 m=1
XM2 TAIL VBN VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
XR1 AVDD OUT VSS rppd w=2e-6 l=61.64e-6 m=1 b=0
XC1 OUT VSS cap_cmim w=5e-6 l=5e-6 m=1
CW1 OUT VSS 20f m=1
.ends
