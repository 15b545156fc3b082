v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {biasgen.sch    cascode bias lines from IREF} -400 -560 0 0 0.4 0.4 {}
T {Every line comes from a plain diode fed by the line before it, so no bias loop exists and no start-up circuit is needed.} -400 -520 0 0 0.25 0.25 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -410 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -380 0 0 {name=p3 lab=IREF}
C {ipin.sym} -400 -350 0 0 {name=p4 lab=ENH}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=ENHB}
C {opin.sym} -400 -290 0 0 {name=p6 lab=VBN}
C {opin.sym} -400 -260 0 0 {name=p7 lab=VCN}
C {opin.sym} -400 -230 0 0 {name=p8 lab=VBP}
C {opin.sym} -400 -200 0 0 {name=p9 lab=VCP}

T {IREF input} -200 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -300 0 0 {name=MSW l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -330 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -120 -300 0 0 {name=l2 lab=ENH}
C {lab_pin.sym} -80 -270 0 1 {name=l3 lab=VBN}
C {lab_pin.sym} -80 -300 0 1 {name=l4 lab=VSS}
T {IREF switch, 0.1 V drop at 10 uA} -60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -150 0 0 {name=M0 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -180 0 1 {name=l5 lab=VBN}
C {lab_pin.sym} -120 -150 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} -80 -120 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -80 -150 0 1 {name=l8 lab=VSS}
T {NMOS unit diode, the 10 uA reference} -60 -170 0 0 0.2 0.2 {}

T {VBP line} 200 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=M2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 320 -270 0 1 {name=l11 lab=VBP}
C {lab_pin.sym} 320 -300 0 1 {name=l12 lab=AVDD}
T {PMOS unit diode, 10 uA} 340 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -150 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l13 lab=VBP}
C {lab_pin.sym} 280 -150 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 320 -120 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -150 0 1 {name=l16 lab=VSS}
T {NMOS unit, copies IREF} 340 -170 0 0 0.2 0.2 {}

T {VCN line} 600 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} 680 -300 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 720 -270 0 1 {name=l19 lab=VCN}
C {lab_pin.sym} 720 -300 0 1 {name=l20 lab=AVDD}
T {half PMOS unit, 5 uA} 740 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -150 0 0 {name=M5 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 1 {name=l21 lab=VCN}
C {lab_pin.sym} 680 -150 0 0 {name=l22 lab=VCN}
C {lab_pin.sym} 720 -120 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 720 -150 0 1 {name=l24 lab=VSS}
T {W/L a quarter of the unit at half its current, so VCN is about 0.3 V above VBN} 740 -170 0 0 0.2 0.2 {}

T {VCP line} 1000 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=M6 l=2u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} 1080 -300 0 0 {name=l26 lab=VCP}
C {lab_pin.sym} 1120 -270 0 1 {name=l27 lab=VCP}
C {lab_pin.sym} 1120 -300 0 1 {name=l28 lab=AVDD}
T {1.5u/2u at 5 uA. VCP then leaves about 0.1 V to the X sources and to their cascodes at ss, 3.0 V and 85 C, with Y at 1.8 V} 1140 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -150 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 1 {name=l29 lab=VCP}
C {lab_pin.sym} 1080 -150 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 1120 -120 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1120 -150 0 1 {name=l32 lab=VSS}
T {half NMOS unit, 5 uA} 1140 -170 0 0 0.2 0.2 {}

T {power-down clamps} -200 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 100 0 0 {name=MCL1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=l33 lab=VBN}
C {lab_pin.sym} -120 100 0 0 {name=l34 lab=ENHB}
C {lab_pin.sym} -80 130 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} -80 100 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MCL2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l37 lab=VCN}
C {lab_pin.sym} 80 100 0 0 {name=l38 lab=ENHB}
C {lab_pin.sym} 120 130 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MCL3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l41 lab=AVDD}
C {lab_pin.sym} 280 100 0 0 {name=l42 lab=ENH}
C {lab_pin.sym} 320 130 0 1 {name=l43 lab=VBP}
C {lab_pin.sym} 320 100 0 1 {name=l44 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=MCL4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l45 lab=AVDD}
C {lab_pin.sym} 480 100 0 0 {name=l46 lab=ENH}
C {lab_pin.sym} 520 130 0 1 {name=l47 lab=VCP}
C {lab_pin.sym} 520 100 0 1 {name=l48 lab=AVDD}
T {minimum clamps, only leakage matters} 600 90 0 0 0.2 0.2 {}

T {wire estimates} -200 220 0 0 0.3 0.3 {}
C {capa.sym} -100 300 0 0 {name=CW1 value=20f}
C {lab_pin.sym} -100 270 0 1 {name=l49 lab=VBN}
C {lab_pin.sym} -100 330 0 1 {name=l50 lab=VSS}
C {capa.sym} 100 300 0 0 {name=CW2 value=20f}
C {lab_pin.sym} 100 270 0 1 {name=l51 lab=VCN}
C {lab_pin.sym} 100 330 0 1 {name=l52 lab=VSS}
C {capa.sym} 300 300 0 0 {name=CW3 value=20f}
C {lab_pin.sym} 300 270 0 1 {name=l53 lab=VBP}
C {lab_pin.sym} 300 330 0 1 {name=l54 lab=VSS}
C {capa.sym} 500 300 0 0 {name=CW4 value=20f}
C {lab_pin.sym} 500 270 0 1 {name=l55 lab=VCP}
C {lab_pin.sym} 500 330 0 1 {name=l56 lab=VSS}
C {capa.sym} 700 300 0 0 {name=CW5 value=10f}
C {lab_pin.sym} 700 270 0 1 {name=l57 lab=IREF}
C {lab_pin.sym} 700 330 0 1 {name=l58 lab=VSS}
T {20 fF a line for its run to every block} 800 290 0 0 0.2 0.2 {}
