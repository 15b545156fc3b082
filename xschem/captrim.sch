v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {captrim.sch    capacitor with 3-bit trim} -400 -520 0 0 0.4 0.4 {}
T {Every unit is switched at its bottom plate, so the top plates on CNODE see no switch junction.
An off unit's bottom plate floats, and its switch leakage is drawn one for one from CNODE in power-down.
Each switch is two devices in series to keep that leakage small.} -400 -480 0 0 0.25 0.25 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=VSS}
C {iopin.sym} -360 -100 0 1 {name=p2 lab=CNODE}
C {ipin.sym} 380 100 0 0 {name=p3 lab=T0}
C {ipin.sym} 780 100 0 0 {name=p4 lab=T1}
C {ipin.sym} 1280 100 0 0 {name=p5 lab=T2}

N -360 -100 -240 -100 {lab=CNODE}
N -240 -100 -100 -100 {lab=CNODE}
N -100 -100 40 -100 {lab=CNODE}
N 40 -100 180 -100 {lab=CNODE}
N 180 -100 320 -100 {lab=CNODE}
N 320 -100 520 -100 {lab=CNODE}
N 520 -100 920 -100 {lab=CNODE}
N 920 -100 1080 -100 {lab=CNODE}
N 1080 -100 1420 -100 {lab=CNODE}
N 1420 -100 1580 -100 {lab=CNODE}
N 1580 -100 1740 -100 {lab=CNODE}
N 1740 -100 1900 -100 {lab=CNODE}
C {lab_wire.sym} 420 -100 0 0 {name=l1 lab=CNODE}


T {main capacitor, 17.2 pF} -140 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -100 -70 0 0 {name=CM1 model=cap_cmim w=53.49e-6 l=53.49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -40 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 40 -70 0 0 {name=CM2 model=cap_cmim w=53.49e-6 l=53.49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 40 -40 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 180 -70 0 0 {name=CM3 model=cap_cmim w=53.49e-6 l=53.49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 180 -40 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 -70 0 0 {name=CM4 model=cap_cmim w=53.49e-6 l=53.49e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -40 0 0 {name=l8 lab=VSS}

T {0.8 pF unit, T0} 460 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 520 -70 0 0 {name=CU1 model=cap_cmim w=23.04e-6 l=23.04e-6 m=1 spiceprefix=X}
N 520 -40 520 -15 {lab=B0}
N 520 -15 520 10 {lab=B0}
C {lab_pin.sym} 520 -15 0 1 {name=l10 lab=B0}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 40 0 0 {name=MS0 l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 40 0 1 {name=l14 lab=VSS}
N 520 70 520 100 {lab=S0}
N 520 100 520 130 {lab=S0}
C {lab_pin.sym} 520 100 0 1 {name=l13 lab=S0}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 160 0 0 {name=MS0B l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 190 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 520 160 0 1 {name=l43 lab=VSS}
N 380 100 440 100 {lab=T0}
N 440 40 440 100 {lab=T0}
N 440 100 440 160 {lab=T0}
N 440 40 480 40 {lab=T0}
N 440 160 480 160 {lab=T0}

T {1.6 pF unit, T1} 860 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 920 -70 0 0 {name=CU2 model=cap_cmim w=23.04e-6 l=23.04e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1080 -70 0 0 {name=CU3 model=cap_cmim w=23.04e-6 l=23.04e-6 m=1 spiceprefix=X}
N 920 -40 920 -15 {lab=B1}
N 920 -15 920 10 {lab=B1}
N 920 -15 1080 -15 {lab=B1}
N 1080 -15 1080 -40 {lab=B1}
C {lab_wire.sym} 1000 -15 0 0 {name=l16 lab=B1}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 40 0 0 {name=MS1 l=1u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 40 0 1 {name=l22 lab=VSS}
N 920 70 920 100 {lab=S1}
N 920 100 920 130 {lab=S1}
C {lab_pin.sym} 920 100 0 1 {name=l21 lab=S1}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 160 0 0 {name=MS1B l=1u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 920 160 0 1 {name=l53 lab=VSS}
N 780 100 840 100 {lab=T1}
N 840 40 840 100 {lab=T1}
N 840 100 840 160 {lab=T1}
N 840 40 880 40 {lab=T1}
N 840 160 880 160 {lab=T1}

T {3.2 pF unit, T2} 1360 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1420 -70 0 0 {name=CU4 model=cap_cmim w=23.04e-6 l=23.04e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1580 -70 0 0 {name=CU5 model=cap_cmim w=23.04e-6 l=23.04e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1740 -70 0 0 {name=CU6 model=cap_cmim w=23.04e-6 l=23.04e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1900 -70 0 0 {name=CU7 model=cap_cmim w=23.04e-6 l=23.04e-6 m=1 spiceprefix=X}
N 1420 -40 1420 -15 {lab=B2}
N 1420 -15 1420 10 {lab=B2}
N 1420 -15 1580 -15 {lab=B2}
N 1580 -15 1740 -15 {lab=B2}
N 1740 -15 1900 -15 {lab=B2}
N 1580 -15 1580 -40 {lab=B2}
N 1740 -15 1740 -40 {lab=B2}
N 1900 -15 1900 -40 {lab=B2}
C {lab_wire.sym} 1500 -15 0 0 {name=l24 lab=B2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 40 0 0 {name=MS2 l=1u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 40 0 1 {name=l34 lab=VSS}
N 1420 70 1420 100 {lab=S2}
N 1420 100 1420 130 {lab=S2}
C {lab_pin.sym} 1420 100 0 1 {name=l33 lab=S2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 160 0 0 {name=MS2B l=1u w=12u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 190 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1420 160 0 1 {name=l63 lab=VSS}
N 1280 100 1340 100 {lab=T2}
N 1340 40 1340 100 {lab=T2}
N 1340 100 1340 160 {lab=T2}
N 1340 40 1380 40 {lab=T2}
N 1340 160 1380 160 {lab=T2}

T {device notes} -400 300 0 0 0.3 0.3 {}
T {CM1 to CM4} -400 340 0 0 0.2 0.2 {}
T {four 4.3 pF squares, 1.5 fF/um2 plus 40 aF/um of edge} -260 340 0 0 0.2 0.2 {}
T {CU1} -400 364 0 0 0.2 0.2 {}
T {0.8 pF square} -260 364 0 0 0.2 0.2 {}
T {CU2, CU3} -400 388 0 0 0.2 0.2 {}
T {two 0.8 pF squares} -260 388 0 0 0.2 0.2 {}
T {CU4 to CU7} -400 412 0 0 0.2 0.2 {}
T {four 0.8 pF squares} -260 412 0 0 0.2 0.2 {}
T {MS0} -400 436 0 0 0.2 0.2 {}
T {two in series, because the off leakage at 85 C comes from CNODE one for one. About 1.2 kOhm, 1 ns with its unit} -260 436 0 0 0.2 0.2 {}
T {MS0B} -400 460 0 0 0.2 0.2 {}
T {in series with MS0. In power-down the node S0 rises, so MS0 sees a negative gate drive} -260 460 0 0 0.2 0.2 {}
T {MS1} -400 484 0 0 0.2 0.2 {}
T {twice the T0 switch} -260 484 0 0 0.2 0.2 {}
T {MS1B} -400 508 0 0 0.2 0.2 {}
T {in series with MS1. In power-down the node S1 rises, so MS1 sees a negative gate drive} -260 508 0 0 0.2 0.2 {}
T {MS2} -400 532 0 0 0.2 0.2 {}
T {four times the T0 switch} -260 532 0 0 0.2 0.2 {}
T {MS2B} -400 556 0 0 0.2 0.2 {}
T {in series with MS2. In power-down the node S2 rises, so MS2 sees a negative gate drive} -260 556 0 0 0.2 0.2 {}
