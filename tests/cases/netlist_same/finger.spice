* one finger of XM1 moved to XM2, pins in another order
.subckt pair AVDD VSS OUT IN VBN
XM1 OUT IN TAIL VSS sg13_hv_nmos w=10u l=1u ng=1 m=1
XM2 TAIL VBN VSS VSS sg13_hv_nmos w=14u l=2u ng=2 m=1
XR1 AVDD OUT VSS rppd w=2e-6 l=61.64e-6 m=1 b=0
XC1 OUT VSS cap_cmim w=5e-6 l=5e-6 m=1
CW1 OUT VSS 20f m=1
XM3 OUT IN TAIL VSS sg13_hv_nmos w=10u l=1u ng=1 m=1
.ends
