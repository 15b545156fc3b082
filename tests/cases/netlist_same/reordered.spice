* same devices in another order, with other number formats
.subckt pair AVDD VSS IN OUT VBN
CW1 OUT VSS 0.02p m=1
XC1 OUT VSS cap_cmim w=5u l=5u m=1
XR1 AVDD OUT VSS rppd w=2u
+ l=61.64u m=1 b=0
XM2 TAIL VBN VSS VSS sg13_hv_nmos l=2u w=4e-6 ng=1 m=1
XM1 OUT IN TAIL VSS sg13_hv_nmos w=2e-5 l=1e-6 ng=2 m=1
.ends
.end
