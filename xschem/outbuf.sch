v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf.sch    PMOS super source follower from Z to OUT} -700 -720 0 0 0.4 0.4 {}
T {The drain current of MFOLLOW folds into the MDIODE mirror, and its output MSHUNT shunts OUT, so the output conductance is that of MFOLLOW times one plus the mirror gain.
RBREAK carries only the drain current of MFOLLOW. The loop bench injects across it, so keep it in the loop path.
Until RELH rises the sink, the feed and MTOP are off, both gate nodes are clamped and MPULL holds OUT at VSS. VCN, VBP and VCP are not used.} -700 -680 0 0 0.25 0.25 {}
C {iopin.sym} -700 -560 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -700 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} 160 -240 0 0 {name=p3 lab=Z}
C {opin.sym} 860 -320 0 0 {name=p4 lab=OUT}
C {ipin.sym} -660 -490 0 0 {name=p5 lab=VBN}
C {ipin.sym} -660 -460 0 0 {name=p6 lab=VCN}
C {ipin.sym} -660 -430 0 0 {name=p7 lab=VBP}
C {ipin.sym} -660 -400 0 0 {name=p8 lab=VCP}
C {ipin.sym} -660 -370 0 0 {name=p9 lab=RELH}
C {ipin.sym} -660 -340 0 0 {name=p10 lab=RELHB}

T {top source} -100 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MTOPDIODE l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l27 lab=AVDD}
C {lab_pin.sym} 20 -400 0 1 {name=l30 lab=AVDD}
N 20 -370 20 -340 {lab=TOPBIAS}
N 20 -340 20 -310 {lab=TOPBIAS}
N -60 -340 20 -340 {lab=TOPBIAS}
N -60 -400 -60 -340 {lab=TOPBIAS}
N -60 -400 -20 -400 {lab=TOPBIAS}
N 20 -340 200 -340 {lab=TOPBIAS}
N 200 -340 200 -400 {lab=TOPBIAS}
N 200 -400 280 -400 {lab=TOPBIAS}
C {lab_pin.sym} -60 -340 0 0 {name=l29 lab=TOPBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -280 0 0 {name=MFEED l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -280 0 0 {name=l32 lab=VBN}
C {lab_pin.sym} 20 -280 0 1 {name=l34 lab=VSS}
N 20 -250 20 -220 {lab=FEEDFOOT}
N 20 -220 20 -190 {lab=FEEDFOOT}
C {lab_pin.sym} 20 -220 0 1 {name=l33 lab=FEEDFOOT}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -160 0 0 {name=MFEEDSW l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -160 0 0 {name=l36 lab=RELH}
C {lab_pin.sym} 20 -130 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 20 -160 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MTOP l=0.5u w=115u ng=23 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l23 lab=AVDD}
C {lab_pin.sym} 320 -400 0 1 {name=l26 lab=AVDD}

T {follower and mirror} 260 -500 0 0 0.3 0.3 {}
N 320 -370 320 -320 {lab=OUT}
N 320 -320 320 -270 {lab=OUT}
N 320 -320 620 -320 {lab=OUT}
N 620 -320 860 -320 {lab=OUT}
N 620 -320 620 -70 {lab=OUT}
N 160 -240 280 -240 {lab=Z}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -240 0 0 {name=MFOLLOW l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -240 0 1 {name=l4 lab=OUT}
N 320 -210 320 -195 {lab=SENSE}
N 320 -195 320 -180 {lab=SENSE}
C {lab_pin.sym} 320 -195 0 1 {name=l3 lab=SENSE}
C {sg13g2_pr/rppd.sym} 320 -150 0 0 {name=RBREAK w=1e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 320 -120 320 -95 {lab=MIRROR}
N 320 -95 320 -70 {lab=MIRROR}
N 240 -95 320 -95 {lab=MIRROR}
N 240 -95 240 -40 {lab=MIRROR}
N 240 -40 280 -40 {lab=MIRROR}
N 120 -95 240 -95 {lab=MIRROR}
N 120 -95 120 30 {lab=MIRROR}
N 320 -95 500 -95 {lab=MIRROR}
N 500 -95 500 -40 {lab=MIRROR}
N 500 -40 580 -40 {lab=MIRROR}
C {lab_pin.sym} 120 -20 0 1 {name=l6 lab=MIRROR}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -40 0 0 {name=MDIODE l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -10 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 320 -40 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -40 0 0 {name=MSHUNT l=0.5u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -10 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 620 -40 0 1 {name=l14 lab=VSS}

T {sink} -80 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 60 0 0 {name=MSINK l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 60 0 0 {name=l16 lab=VBN}
C {lab_pin.sym} 120 60 0 1 {name=l18 lab=VSS}
N 120 90 120 120 {lab=SINKFOOT}
N 120 120 120 150 {lab=SINKFOOT}
C {lab_pin.sym} 120 120 0 1 {name=l17 lab=SINKFOOT}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 180 0 0 {name=MSINKSW l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 180 0 0 {name=l20 lab=RELH}
C {lab_pin.sym} 120 210 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 120 180 0 1 {name=l22 lab=VSS}

T {release and power-down} 960 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -400 0 0 {name=MPULL l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l39 lab=OUT}
C {lab_pin.sym} 980 -400 0 0 {name=l40 lab=RELHB}
C {lab_pin.sym} 1020 -370 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1020 -400 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -280 0 0 {name=MCLAMPM l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -310 0 1 {name=l43 lab=MIRROR}
C {lab_pin.sym} 980 -280 0 0 {name=l44 lab=RELHB}
C {lab_pin.sym} 1020 -250 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1020 -280 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -160 0 0 {name=MCLAMPT l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -190 0 1 {name=l47 lab=AVDD}
C {lab_pin.sym} 980 -160 0 0 {name=l48 lab=RELH}
C {lab_pin.sym} 1020 -130 0 1 {name=l49 lab=TOPBIAS}
C {lab_pin.sym} 1020 -160 0 1 {name=l50 lab=AVDD}

T {device notes} -700 320 0 0 0.3 0.3 {}
T {MFOLLOW} -700 360 0 0 0.2 0.2 {}
T {moderate inversion at 35 uA, so VSG stays low and MTOP keeps 0.25 V at slow; well on OUT} -560 360 0 0 0.2 0.2 {}
T {RBREAK} -700 384 0 0 0.2 0.2 {}
T {1.1 kOhm loop break point, 40 mV at the follower current} -560 384 0 0 0.2 0.2 {}
T {MDIODE} -700 408 0 0 0.2 0.2 {}
T {mirror input at 6 uA, short so its pole stays near 300 MHz} -560 408 0 0 0.2 0.2 {}
T {MSHUNT} -700 432 0 0 0.2 0.2 {}
T {four MDIODE fingers, the loop gain that buys 2 mS and still leaves 45 deg} -560 432 0 0 0.2 0.2 {}
T {MSINK} -700 456 0 0 0.2 0.2 {}
T {four NMOS units, 40 uA less what MDIODE takes sets the follower current} -560 456 0 0 0.2 0.2 {}
T {MSINKSW} -700 480 0 0 0.2 0.2 {}
T {release switch below the sink, off the MIRROR node, 10 mV drop} -560 480 0 0 0.2 0.2 {}
T {MTOP} -700 504 0 0 0.2 0.2 {}
T {23 MTOPDIODE fingers, 67 uA in weak inversion, saturated down to 0.25 V} -560 504 0 0 0.2 0.2 {}
T {MTOPDIODE} -700 528 0 0 0.2 0.2 {}
T {one MTOP finger} -560 528 0 0 0.2 0.2 {}
T {MFEED} -700 552 0 0 0.2 0.2 {}
T {quarter NMOS unit, 2.5 uA} -560 552 0 0 0.2 0.2 {}
T {MFEEDSW} -700 576 0 0 0.2 0.2 {}
T {release switch, a few mV drop} -560 576 0 0 0.2 0.2 {}
T {MPULL} -700 600 0 0 0.2 0.2 {}
T {holds OUT at VSS, carries only leakage because MTOP is off first} -560 600 0 0 0.2 0.2 {}
T {MCLAMPM} -700 624 0 0 0.2 0.2 {}
T {minimum clamp, keeps MSHUNT off} -560 624 0 0 0.2 0.2 {}
T {MCLAMPT} -700 648 0 0 0.2 0.2 {}
T {minimum clamp, keeps MTOP off} -560 648 0 0 0.2 0.2 {}
