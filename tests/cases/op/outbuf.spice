* buffer as drawn: fingers in both orientations, a diode and a clamp
.subckt outbuf AVDD VSS Z OUT VBN VCN VBP VCP RELH RELHB
X0 OUT topbias AVDD AVDD sg13_hv_pmos w=5u l=0.5u
X1 AVDD topbias OUT AVDD sg13_hv_pmos w=5u l=0.5u
X2 topbias topbias AVDD AVDD sg13_hv_pmos w=5u l=0.5u
X3 topbias RELH AVDD AVDD sg13_hv_pmos w=1u l=0.5u
X4 sense Z OUT OUT sg13_hv_pmos w=5u l=0.45u
X5 OUT Z sense OUT sg13_hv_pmos w=5u l=0.45u
X6 OUT mirror VSS VSS sg13_hv_nmos w=2u l=0.5u
.ends

* follower missing
.subckt nofollower AVDD VSS Z OUT
X0 OUT topbias AVDD AVDD sg13_hv_pmos w=5u l=0.5u
.ends

* a top finger on another gate
.subckt twogates AVDD VSS Z OUT
X0 OUT topbias AVDD AVDD sg13_hv_pmos w=5u l=0.5u
X1 OUT other AVDD AVDD sg13_hv_pmos w=5u l=0.5u
X2 sense Z OUT OUT sg13_hv_pmos w=5u l=0.45u
.ends
