* a chain of two equal resistors between inner nets
.subckt chain A B VSS
XR1 N1 N2 VSS rppd w=2e-6 l=20e-6 m=1 b=0
XR2 N2 N3 VSS rppd w=2e-6 l=20e-6 m=1 b=0
.ends
