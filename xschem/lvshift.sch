v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvshift.sch    1.2 V to 3.3 V latch level shifter} -400 -540 0 0 0.4 0.4 {}
T {The input inverter is thin-oxide on DVDD because a thick-oxide gate at 1.08 V and -40 C barely turns on.
The pull-downs see only DVDD on their gates, so they are wide and the cross-coupled PMOS long and narrow.
With DVDD up the input forces the latch, whatever state it powered up in.} -400 -500 0 0 0.25 0.25 {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -350 0 0 {name=p2 lab=DVDD}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VSS}
C {ipin.sym} -160 10 0 0 {name=p4 lab=IN}
C {opin.sym} 1140 10 0 0 {name=p5 lab=OUT}
C {opin.sym} 1540 10 0 0 {name=p6 lab=OUTB}

T {input inverter on DVDD} -120 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=DVDD}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 80 0 1 {name=l8 lab=VSS}
N -160 10 -60 10 {lab=IN}
N -60 -60 -60 10 {lab=IN}
N -60 10 -60 80 {lab=IN}
N -60 -60 -20 -60 {lab=IN}
N -60 80 -20 80 {lab=IN}
N 20 -30 20 10 {lab=INB}
N 20 10 20 50 {lab=INB}
N 20 10 120 10 {lab=INB}
C {lab_pin.sym} 120 10 0 1 {name=l3 lab=INB}

T {latch on AVDD} 260 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -60 0 0 {name=MP1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l9 lab=AVDD}
C {lab_pin.sym} 320 -60 0 1 {name=l12 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -60 0 0 {name=MP2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l13 lab=AVDD}
C {lab_pin.sym} 620 -60 0 1 {name=l16 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 80 0 0 {name=MN1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 80 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 320 110 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 80 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 80 0 0 {name=MN2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 80 0 0 {name=l22 lab=INB}
C {lab_pin.sym} 620 110 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 80 0 1 {name=l24 lab=VSS}
N 320 -30 320 10 {lab=XB}
N 320 10 320 50 {lab=XB}
N 320 10 500 10 {lab=XB}
N 500 10 500 -60 {lab=XB}
N 500 -60 580 -60 {lab=XB}
C {lab_wire.sym} 420 10 0 0 {name=l11 lab=XB}
N 620 -30 620 10 {lab=X}
N 620 10 620 50 {lab=X}
N 620 10 720 10 {lab=X}
N 720 10 720 -140 {lab=X}
N 720 -140 240 -140 {lab=X}
N 240 -140 240 -60 {lab=X}
N 240 -60 280 -60 {lab=X}
C {lab_wire.sym} 680 10 0 0 {name=l15 lab=X}

T {output inverters on AVDD} 860 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -60 0 0 {name=MP3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} 920 -60 0 1 {name=l28 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 80 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 110 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 80 0 1 {name=l32 lab=VSS}
N 840 -60 880 -60 {lab=XB}
N 840 -60 840 10 {lab=XB}
N 840 10 840 80 {lab=XB}
N 840 80 880 80 {lab=XB}
C {lab_pin.sym} 840 10 0 0 {name=l26 lab=XB}
N 920 -30 920 10 {lab=OUT}
N 920 10 920 50 {lab=OUT}
N 920 10 1060 10 {lab=OUT}
N 1060 10 1140 10 {lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -60 0 0 {name=MP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -90 0 1 {name=l33 lab=AVDD}
C {lab_pin.sym} 1320 -60 0 1 {name=l36 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 80 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 110 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1320 80 0 1 {name=l40 lab=VSS}
N 1240 -60 1280 -60 {lab=X}
N 1240 -60 1240 10 {lab=X}
N 1240 10 1240 80 {lab=X}
N 1240 80 1280 80 {lab=X}
C {lab_pin.sym} 1240 10 0 0 {name=l34 lab=X}
N 1320 -30 1320 10 {lab=OUTB}
N 1320 10 1320 50 {lab=OUTB}
N 1320 10 1460 10 {lab=OUTB}
N 1460 10 1540 10 {lab=OUTB}

T {wire estimates} 1000 140 0 0 0.3 0.3 {}
C {capa.sym} 1060 40 0 0 {name=CW1 value=10f}
C {lab_pin.sym} 1060 70 0 0 {name=l42 lab=VSS}
C {capa.sym} 1460 40 0 0 {name=CW2 value=10f}
C {lab_pin.sym} 1460 70 0 0 {name=l44 lab=VSS}

T {device notes} -400 260 0 0 0.3 0.3 {}
T {MI1} -400 300 0 0 0.2 0.2 {}
T {minimum L, balanced with the NMOS} -300 300 0 0 0.2 0.2 {}
T {MI2} -400 324 0 0 0.2 0.2 {}
T {minimum L} -300 324 0 0 0.2 0.2 {}
T {MP1} -400 348 0 0 0.2 0.2 {}
T {weak, loses to the pull-down at 1.08 V} -300 348 0 0 0.2 0.2 {}
T {MP2} -400 372 0 0 0.2 0.2 {}
T {as MP1} -300 372 0 0 0.2 0.2 {}
T {MN1} -400 396 0 0 0.2 0.2 {}
T {wide, gate drive is only DVDD} -300 396 0 0 0.2 0.2 {}
T {MN2} -400 420 0 0 0.2 0.2 {}
T {as MN1} -300 420 0 0 0.2 0.2 {}
T {MP3} 200 300 0 0 0.2 0.2 {}
T {drives the hold and trim gates in a few ns} 300 300 0 0 0.2 0.2 {}
T {MN3} 200 324 0 0 0.2 0.2 {}
T {half the PMOS width} 300 324 0 0 0.2 0.2 {}
T {MP4} 200 348 0 0 0.2 0.2 {}
T {as MP3} 300 348 0 0 0.2 0.2 {}
T {MN4} 200 372 0 0 0.2 0.2 {}
T {as MN3} 300 372 0 0 0.2 0.2 {}
