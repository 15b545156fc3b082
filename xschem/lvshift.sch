v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvshift.sch    1.2 V to 3.3 V latch level shifter} -400 -540 0 0 0.4 0.4 {}
T {The input inverter is thin-oxide on DVDD because a thick-oxide gate at 1.08 V and -40 C barely turns on.
The pull-downs see only DVDD on their gates, so they are wide and the cross-coupled PMOS long and narrow.
With DVDD up the input forces the latch, whatever state it powered up in.
With DVDD absent both pull-downs are off, and MK pulls X down as soon as XB rises, so the latch settles in power-down.
Each boost pair pulls its node up from the moment the other node falls until the delay copy of that node follows.
It is off before either pull-down turns on, so the pull-downs still fight only MP1 and MP2.} -400 -500 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -60 0 0 {name=MP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -90 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} 920 -60 0 1 {name=l28 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 80 0 0 {name=MN3 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -60 0 0 {name=MP4 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -90 0 1 {name=l33 lab=AVDD}
C {lab_pin.sym} 1320 -60 0 1 {name=l36 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 80 0 0 {name=MN4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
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

T {power-up keeper} 260 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 340 0 0 {name=MK l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 310 0 1 {name=l50 lab=X}
C {lab_pin.sym} 580 340 0 0 {name=l51 lab=XB}
C {lab_pin.sym} 620 340 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 620 370 0 1 {name=l53 lab=VSS}

T {boost of XB} 1700 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -60 0 0 {name=MB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -60 0 0 {name=l54 lab=X}
C {lab_pin.sym} 1720 -90 0 1 {name=l55 lab=AVDD}
C {lab_pin.sym} 1720 -60 0 1 {name=l56 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 80 0 0 {name=MB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 80 0 0 {name=l57 lab=XBDLY}
C {lab_pin.sym} 1720 80 0 1 {name=l58 lab=AVDD}
C {lab_pin.sym} 1720 110 0 1 {name=l59 lab=XB}
N 1720 -30 1720 50 {lab=BXB}
C {lab_wire.sym} 1720 10 0 1 {name=l60 lab=BXB}

T {boost of X} 2000 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -60 0 0 {name=MB3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -60 0 0 {name=l61 lab=XB}
C {lab_pin.sym} 2020 -90 0 1 {name=l62 lab=AVDD}
C {lab_pin.sym} 2020 -60 0 1 {name=l63 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 80 0 0 {name=MB4 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 80 0 0 {name=l64 lab=XDLY}
C {lab_pin.sym} 2020 80 0 1 {name=l65 lab=AVDD}
C {lab_pin.sym} 2020 110 0 1 {name=l66 lab=X}
N 2020 -30 2020 50 {lab=BX}
C {lab_wire.sym} 2020 10 0 1 {name=l67 lab=BX}

T {delay copies of XB and X} 2300 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -60 0 0 {name=MP5 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -90 0 1 {name=l68 lab=AVDD}
C {lab_pin.sym} 2320 -60 0 1 {name=l69 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 80 0 0 {name=MN5 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 110 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 2320 80 0 1 {name=l71 lab=VSS}
N 2240 -60 2280 -60 {lab=OUT}
N 2240 -60 2240 80 {lab=OUT}
N 2240 80 2280 80 {lab=OUT}
C {lab_pin.sym} 2240 10 0 0 {name=l72 lab=OUT}
N 2320 -30 2320 50 {lab=XBDLY}
N 2320 10 2400 10 {lab=XBDLY}
C {lab_pin.sym} 2400 10 0 1 {name=l73 lab=XBDLY}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -60 0 0 {name=MP6 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -90 0 1 {name=l74 lab=AVDD}
C {lab_pin.sym} 2620 -60 0 1 {name=l75 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 80 0 0 {name=MN6 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 110 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 2620 80 0 1 {name=l77 lab=VSS}
N 2540 -60 2580 -60 {lab=OUTB}
N 2540 -60 2540 80 {lab=OUTB}
N 2540 80 2580 80 {lab=OUTB}
C {lab_pin.sym} 2540 10 0 0 {name=l78 lab=OUTB}
N 2620 -30 2620 50 {lab=XDLY}
N 2620 10 2700 10 {lab=XDLY}
C {lab_pin.sym} 2700 10 0 1 {name=l79 lab=XDLY}

T {device notes} -400 500 0 0 0.3 0.3 {}
T {MI1} -400 540 0 0 0.2 0.2 {}
T {minimum L, balanced with the NMOS} -300 540 0 0 0.2 0.2 {}
T {MI2} -400 564 0 0 0.2 0.2 {}
T {minimum L} -300 564 0 0 0.2 0.2 {}
T {MP1} -400 588 0 0 0.2 0.2 {}
T {weak, loses to MN1 at 1.08 V and -40 C, holds XB between edges} -300 588 0 0 0.2 0.2 {}
T {MP2} -400 612 0 0 0.2 0.2 {}
T {as MP1, against MN2} -300 612 0 0 0.2 0.2 {}
T {MN1} -400 636 0 0 0.2 0.2 {}
T {wide, gate drive is only DVDD} -300 636 0 0 0.2 0.2 {}
T {MN2} -400 660 0 0 0.2 0.2 {}
T {as MN1} -300 660 0 0 0.2 0.2 {}
T {MK} -400 684 0 0 0.2 0.2 {}
T {beats MP2 while X and XB rise together with AVDD, off in the active state} -300 684 0 0 0.2 0.2 {}
T {MB1} -400 708 0 0 0.2 0.2 {}
T {turns the XB boost on when X falls} -300 708 0 0 0.2 0.2 {}
T {MB2} -400 732 0 0 0.2 0.2 {}
T {ends the XB boost once XBDLY is high, 2u with MB1 sets XB's edge on IN falling} -300 732 0 0 0.2 0.2 {}
T {MP3} 500 540 0 0 0.2 0.2 {}
T {narrow, so OUT rises with OUTB falling} 600 540 0 0 0.2 0.2 {}
T {MN3} 500 564 0 0 0.2 0.2 {}
T {wider than MP3, so OUT falls with OUTB rising} 600 564 0 0 0.2 0.2 {}
T {MP4} 500 588 0 0 0.2 0.2 {}
T {OUTB drives the hold PMOS, twice the NMOS gate on OUT} 600 588 0 0 0.2 0.2 {}
T {MN4} 500 612 0 0 0.2 0.2 {}
T {wider than MP4, so OUTB falls with OUT rising} 600 612 0 0 0.2 0.2 {}
T {MB3} 500 636 0 0 0.2 0.2 {}
T {turns the X boost on when XB falls, wider than MB1 since INB frees X one gate later} 600 636 0 0 0.2 0.2 {}
T {MB4} 500 660 0 0 0.2 0.2 {}
T {as MB3, ends the X boost once XDLY is high} 600 660 0 0 0.2 0.2 {}
T {MP5, MN5} 500 684 0 0 0.2 0.2 {}
T {long and narrow, so the XB boost lasts until XB is up} 600 684 0 0 0.2 0.2 {}
T {MP6, MN6} 500 708 0 0 0.2 0.2 {}
T {as MP5 and MN5, for X} 600 708 0 0 0.2 0.2 {}
