* no .ends
.subckt pair AVDD VSS IN OUT VBN
XM1 OUT IN TAIL VSS sg13_hv_nmos w=20u l=1u ng=2 m=1
