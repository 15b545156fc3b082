* schematic with two devices that differ in width alone
.subckt core OUT G1 D1 S1 VSS
XMA D1 G1 S1 VSS sg13_hv_nmos w=8u l=1u ng=2 m=1
XMW D1 G1 S1 VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
.ends
