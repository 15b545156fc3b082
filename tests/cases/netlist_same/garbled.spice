* a directive the comparison does not read
.subckt pair AVDD VSS IN OUT VBN
.param wn=20u
XM1 OUT IN TAIL VSS sg13_hv_nmos w=wn l=1u ng=2 m=1
.ends
