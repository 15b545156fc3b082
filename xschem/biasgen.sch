v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {biasgen.sch    cascode bias lines from IREF} -400 -720 0 0 0.4 0.4 {}
T {Every line comes from a plain diode fed by the line before it, so no bias loop exists and no start-up circuit is needed.} -400 -680 0 0 0.25 0.25 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {iopin.sym} 20 -440 3 0 {name=p3 lab=IREF}
C {ipin.sym} -160 -300 0 0 {name=p4 lab=ENH}
C {ipin.sym} -360 -540 0 0 {name=p5 lab=ENHB}
C {opin.sym} 1240 -60 0 0 {name=p6 lab=VBN}
C {opin.sym} 840 -225 0 0 {name=p7 lab=VCN}
C {opin.sym} 1240 -400 0 0 {name=p8 lab=VBP}
C {opin.sym} 1240 -225 0 0 {name=p9 lab=VCP}

T {IREF input} -100 -520 0 0 0.3 0.3 {}
N 20 -440 20 -400 {lab=IREF}
N 20 -400 20 -330 {lab=IREF}
N -160 -300 -20 -300 {lab=ENH}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MSW l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
N 20 -270 20 -225 {lab=VBN}
N 20 -225 20 -180 {lab=VBN}
N -60 -225 20 -225 {lab=VBN}
N -60 -225 -60 -150 {lab=VBN}
N -60 -150 -20 -150 {lab=VBN}
N -60 -150 -60 -60 {lab=VBN}
N -60 -60 280 -60 {lab=VBN}
N 280 -60 1080 -60 {lab=VBN}
N 1080 -60 1240 -60 {lab=VBN}
N 280 -60 280 -150 {lab=VBN}
N 1080 -60 1080 -150 {lab=VBN}
C {lab_wire.sym} 160 -60 0 0 {name=l5 lab=VBN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=M0 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=VSS}

T {VBP line} 260 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=M2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 320 -300 0 1 {name=l12 lab=AVDD}
N 320 -270 320 -225 {lab=VBP}
N 320 -225 320 -180 {lab=VBP}
N 240 -225 320 -225 {lab=VBP}
N 240 -300 240 -225 {lab=VBP}
N 240 -300 280 -300 {lab=VBP}
N 240 -400 240 -300 {lab=VBP}
N 240 -400 600 -400 {lab=VBP}
N 600 -400 1240 -400 {lab=VBP}
N 600 -400 600 -300 {lab=VBP}
N 600 -300 680 -300 {lab=VBP}
C {lab_wire.sym} 420 -400 0 0 {name=l10 lab=VBP}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -150 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -120 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -150 0 1 {name=l16 lab=VSS}

T {VCN line} 660 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} 720 -300 0 1 {name=l20 lab=AVDD}
N 720 -270 720 -225 {lab=VCN}
N 720 -225 720 -180 {lab=VCN}
N 640 -225 720 -225 {lab=VCN}
N 720 -225 840 -225 {lab=VCN}
N 640 -225 640 -150 {lab=VCN}
N 640 -150 680 -150 {lab=VCN}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -150 0 0 {name=M5 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -120 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 720 -150 0 1 {name=l24 lab=VSS}

T {VCP line} 1060 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=M6 l=2u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} 1120 -300 0 1 {name=l28 lab=AVDD}
N 1120 -270 1120 -225 {lab=VCP}
N 1120 -225 1120 -180 {lab=VCP}
N 1040 -225 1120 -225 {lab=VCP}
N 1120 -225 1240 -225 {lab=VCP}
N 1040 -300 1040 -225 {lab=VCP}
N 1040 -300 1080 -300 {lab=VCP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -150 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -120 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1120 -150 0 1 {name=l32 lab=VSS}

T {power-down clamps} -200 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 140 0 0 {name=MCL1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 110 0 1 {name=l33 lab=VBN}
C {lab_pin.sym} -120 140 0 0 {name=l34 lab=ENHB}
C {lab_pin.sym} -80 170 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} -80 140 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 140 0 0 {name=MCL2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 110 0 1 {name=l37 lab=VCN}
C {lab_pin.sym} 80 140 0 0 {name=l38 lab=ENHB}
C {lab_pin.sym} 120 170 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 120 140 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 140 0 0 {name=MCL3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 110 0 1 {name=l41 lab=AVDD}
C {lab_pin.sym} 280 140 0 0 {name=l42 lab=ENH}
C {lab_pin.sym} 320 170 0 1 {name=l43 lab=VBP}
C {lab_pin.sym} 320 140 0 1 {name=l44 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 140 0 0 {name=MCL4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 110 0 1 {name=l45 lab=AVDD}
C {lab_pin.sym} 480 140 0 0 {name=l46 lab=ENH}
C {lab_pin.sym} 520 170 0 1 {name=l47 lab=VCP}
C {lab_pin.sym} 520 140 0 1 {name=l48 lab=AVDD}

T {device notes} -400 260 0 0 0.3 0.3 {}
T {MSW} -400 300 0 0 0.2 0.2 {}
T {IREF switch, 0.1 V drop at 10 uA} -300 300 0 0 0.2 0.2 {}
T {M0} -400 324 0 0 0.2 0.2 {}
T {NMOS unit diode, the 10 uA reference} -300 324 0 0 0.2 0.2 {}
T {M2} -400 348 0 0 0.2 0.2 {}
T {PMOS unit diode, 10 uA} -300 348 0 0 0.2 0.2 {}
T {M1} -400 372 0 0 0.2 0.2 {}
T {NMOS unit, copies IREF} -300 372 0 0 0.2 0.2 {}
T {M4} -400 396 0 0 0.2 0.2 {}
T {half PMOS unit, 5 uA} -300 396 0 0 0.2 0.2 {}
T {M5} -400 420 0 0 0.2 0.2 {}
T {W/L a quarter of the unit at half its current, so VCN is about 0.3 V above VBN} -300 420 0 0 0.2 0.2 {}
T {M6} -400 444 0 0 0.2 0.2 {}
T {1.5u/2u at 5 uA. VCP then leaves about 0.1 V to the X sources and to their cascodes at ss, 3.0 V and 85 C, with Y at 1.8 V} -300 444 0 0 0.2 0.2 {}
T {M3} -400 468 0 0 0.2 0.2 {}
T {half NMOS unit, 5 uA} -300 468 0 0 0.2 0.2 {}
T {MCL1 to MCL4} -400 492 0 0 0.2 0.2 {}
T {minimum clamps, only leakage matters} -300 492 0 0 0.2 0.2 {}
