* a two-stage test cell, numbered as an extraction would
.subckt amp in out vdd
X7 mid in 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
X9 out mid 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
X4 copy mid 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
X2 fb out 0 rppd w=2e-6 l=10e-6 m=1 b=0
.ends
