.subckt dccii AVDD VSS IN XN XP CAP Z VBN VBP VCP ENH ENHB
XCCN DN XN cap_cmim w=5e-6 l=5e-6 m=1
XR1 XN CAP VSS rppd w=2e-6 l=61.64e-6 m=1 b=0
XRS LEAD CAP VSS rppd w=1e-6 l=6e-6 m=1 b=0
XCP XN LEAD cap_cmim w=14e-6 l=14e-6 m=1
.ends
