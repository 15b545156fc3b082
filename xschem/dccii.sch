v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dccii.sch    DCCII with mixed translinear loop, R1 and R2} -800 -1000 0 0 0.4 0.4 {}
T {An NMOS follower and a PMOS super source follower form the mixed translinear loop from IN to each X terminal.
The shunt device of each follower carries the X current. The XN copy sinks from XP, so the XP shunt carries iXP - iXN, and its copy goes to Z.
MZ carries most of the standing current of that copy into Z.} -800 -960 0 0 0.25 0.25 {}
C {iopin.sym} -800 -200 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -800 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -440 -310 0 0 {name=p3 lab=IN}
C {iopin.sym} -140 -520 0 0 {name=p6 lab=CAP}
C {iopin.sym} 620 -360 0 0 {name=p4 lab=XN}
C {iopin.sym} 1300 -800 0 1 {name=p5 lab=XP}
C {iopin.sym} 2180 -360 0 0 {name=p7 lab=Z}
C {ipin.sym} -760 -120 0 0 {name=p8 lab=VBN}
C {ipin.sym} -760 -90 0 0 {name=p10 lab=VBP}
C {ipin.sym} -760 -60 0 0 {name=p11 lab=VCP}
C {ipin.sym} -760 -30 0 0 {name=p12 lab=ENH}
C {ipin.sym} -760 0 0 0 {name=p13 lab=ENHB}

T {input follower} -400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -310 0 0 {name=M0 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -340 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} -280 -310 0 1 {name=l4 lab=A}
N -440 -310 -320 -310 {lab=IN}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -200 0 0 {name=MS0 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -200 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} -280 -170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -280 -200 0 1 {name=l8 lab=VSS}
N -280 -280 -280 -230 {lab=A}
N -280 -280 -120 -280 {lab=A}
N -120 -280 -20 -280 {lab=A}
N -120 -280 -120 200 {lab=A}
N -120 200 780 200 {lab=A}
N 780 200 780 -280 {lab=A}
N 780 -280 880 -280 {lab=A}
C {lab_wire.sym} -70 -280 0 0 {name=l2 lab=A}
C {lab_wire.sym} 340 200 0 0 {name=l3 lab=A}

T {XN stage} -40 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -560 0 0 {name=MI1N l=2u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l201 lab=AVDD}
C {lab_pin.sym} -20 -560 0 0 {name=l202 lab=VBP}
C {lab_pin.sym} 20 -560 0 1 {name=l204 lab=AVDD}
N 20 -530 20 -500 {lab=SN1}
N 20 -500 20 -470 {lab=SN1}
C {lab_pin.sym} 20 -500 0 1 {name=l203 lab=SN1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -440 0 0 {name=MI1NC l=1u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -440 0 0 {name=l206 lab=VCP}
C {lab_pin.sym} 20 -440 0 1 {name=l208 lab=SN1}
N 20 -410 20 -360 {lab=XN}
N 20 -360 20 -310 {lab=XN}
N -140 -360 20 -360 {lab=XN}
N 20 -360 200 -360 {lab=XN}
N 200 -360 480 -360 {lab=XN}
N 480 -360 620 -360 {lab=XN}
N 200 -360 200 -310 {lab=XN}
N 480 -360 480 -270 {lab=XN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -280 0 0 {name=MM1N l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l212 lab=XN}
N 20 -250 20 -200 {lab=DN}
N 20 -200 20 -150 {lab=DN}
N 20 -200 200 -200 {lab=DN}
N 200 -200 260 -200 {lab=DN}
N 260 -200 400 -200 {lab=DN}
N 400 -200 640 -200 {lab=DN}
N 200 -250 200 -200 {lab=DN}
N 260 -150 260 -200 {lab=DN}
N 400 -200 400 -120 {lab=DN}
N 400 -120 440 -120 {lab=DN}
N 640 -200 640 -120 {lab=DN}
N 640 -120 680 -120 {lab=DN}
C {lab_wire.sym} 340 -200 0 0 {name=l209 lab=DN}
C {sg13g2_pr/cap_cmim.sym} 200 -280 2 0 {name=CCN model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=MI2N l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l214 lab=VBN}
C {lab_pin.sym} 20 -90 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 20 -120 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -120 0 0 {name=MCLN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -120 0 0 {name=l240 lab=ENHB}
C {lab_pin.sym} 260 -90 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 260 -120 0 1 {name=l242 lab=VSS}
C {sg13g2_pr/rppd.sym} -140 -440 2 0 {name=R1 w=2e-6 l=61.64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N -140 -410 -140 -360 {lab=XN}
N -140 -470 -140 -520 {lab=CAP}

C {sg13g2_pr/rppd.sym} -300 -480 2 0 {name=RLEAD w=2e-6 l=61.64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -450 0 0 {name=l120 lab=XN}
C {lab_pin.sym} -300 -510 0 0 {name=l121 lab=LEAD}
C {sg13g2_pr/cap_cmim.sym} -300 -600 2 0 {name=CLEAD model=cap_cmim w=17.5e-6 l=17.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -570 0 0 {name=l122 lab=LEAD}
C {lab_pin.sym} -300 -630 0 0 {name=l123 lab=CAP}
T {RLEAD: one unit of the R1 row. It parts CLEAD from XN above about 40 MHz,
so the XN loop keeps its margin, and leaves the lead at 1 MHz} -780 -500 0 0 0.2 0.2 {}
T {CLEAD: 0.46 pF. Across R1 it leads by about 2 pi f R1 CLEAD (1.7 deg at 1 MHz with slow passives
at 85 C), which takes out the excess lag where the trim stops at code 0} -780 -620 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 460 -240 0 0 {name=MM2NC l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -240 0 0 {name=l218 lab=VCX}
C {lab_pin.sym} 480 -240 0 1 {name=l220 lab=VSS}
N 480 -210 480 -180 {lab=N2N}
N 480 -180 480 -150 {lab=N2N}
C {lab_pin.sym} 480 -180 0 1 {name=l219 lab=N2N}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -120 0 0 {name=MM2N l=1.25u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -120 0 1 {name=l224 lab=VSS}
N 480 -90 480 -60 {lab=S2N}
N 480 -60 480 -30 {lab=S2N}
C {lab_pin.sym} 480 -60 0 1 {name=l223 lab=S2N}
C {sg13g2_pr/rppd.sym} 480 0 0 0 {name=RS2N w=4e-6 l=31e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 30 0 0 {name=l226 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 700 -240 0 0 {name=MM3NC l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -240 0 0 {name=l228 lab=VCX}
C {lab_pin.sym} 720 -240 0 1 {name=l230 lab=VSS}
N 720 -210 720 -180 {lab=N3N}
N 720 -180 720 -150 {lab=N3N}
C {lab_pin.sym} 720 -180 0 1 {name=l229 lab=N3N}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -120 0 0 {name=MM3N l=1.25u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -120 0 1 {name=l234 lab=VSS}
N 720 -90 720 -60 {lab=S3N}
N 720 -60 720 70 {lab=S3N}
C {lab_pin.sym} 720 -60 0 1 {name=l233 lab=S3N}
C {sg13g2_pr/rppd.sym} 720 100 0 0 {name=RS3N w=4e-6 l=31e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 130 0 0 {name=l236 lab=VSS}
N 720 -270 720 -360 {lab=XP}
N 720 -360 920 -360 {lab=XP}

T {XP stage} 860 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -560 0 0 {name=MI1P l=2u w=80u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -590 0 1 {name=l243 lab=AVDD}
C {lab_pin.sym} 880 -560 0 0 {name=l244 lab=VBP}
C {lab_pin.sym} 920 -560 0 1 {name=l246 lab=AVDD}
N 920 -530 920 -500 {lab=SP1}
N 920 -500 920 -470 {lab=SP1}
C {lab_pin.sym} 920 -500 0 1 {name=l245 lab=SP1}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -440 0 0 {name=MI1PC l=1u w=80u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -440 0 0 {name=l248 lab=VCP}
C {lab_pin.sym} 920 -440 0 1 {name=l250 lab=SP1}
N 920 -410 920 -360 {lab=XP}
N 920 -360 920 -310 {lab=XP}
N 920 -360 1100 -360 {lab=XP}
N 1100 -360 1380 -360 {lab=XP}
N 1100 -360 1100 -310 {lab=XP}
N 1380 -360 1380 -270 {lab=XP}
N 1380 -360 1380 -800 {lab=XP}
N 1300 -800 1380 -800 {lab=XP}
N 1380 -800 2100 -800 {lab=XP}
N 2100 -800 2100 -770 {lab=XP}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -280 0 0 {name=MM1P l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l254 lab=XP}
N 920 -250 920 -200 {lab=DP}
N 920 -200 920 -150 {lab=DP}
N 920 -200 1100 -200 {lab=DP}
N 1100 -200 1160 -200 {lab=DP}
N 1160 -200 1300 -200 {lab=DP}
N 1300 -200 1540 -200 {lab=DP}
N 1100 -250 1100 -200 {lab=DP}
N 1160 -150 1160 -200 {lab=DP}
N 1300 -200 1300 -120 {lab=DP}
N 1300 -120 1340 -120 {lab=DP}
N 1540 -200 1540 -120 {lab=DP}
N 1540 -120 1580 -120 {lab=DP}
C {lab_wire.sym} 1240 -200 0 0 {name=l253 lab=DP}
C {sg13g2_pr/cap_cmim.sym} 1100 -280 2 0 {name=CCP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -120 0 0 {name=MI2P l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -120 0 0 {name=l256 lab=VBN}
C {lab_pin.sym} 920 -90 0 1 {name=l257 lab=VSS}
C {lab_pin.sym} 920 -120 0 1 {name=l258 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -120 0 0 {name=MCLPD l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -120 0 0 {name=l282 lab=ENHB}
C {lab_pin.sym} 1160 -90 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 1160 -120 0 1 {name=l284 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -240 0 0 {name=MM2PC l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -240 0 0 {name=l260 lab=VCX}
C {lab_pin.sym} 1380 -240 0 1 {name=l262 lab=VSS}
N 1380 -210 1380 -180 {lab=N2P}
N 1380 -180 1380 -150 {lab=N2P}
C {lab_pin.sym} 1380 -180 0 1 {name=l261 lab=N2P}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -120 0 0 {name=MM2P l=1.25u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -120 0 1 {name=l266 lab=VSS}
N 1380 -90 1380 -60 {lab=S2P}
N 1380 -60 1380 -30 {lab=S2P}
C {lab_pin.sym} 1380 -60 0 1 {name=l265 lab=S2P}
C {sg13g2_pr/rppd.sym} 1380 0 0 0 {name=RS2P w=4e-6 l=31e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 30 0 0 {name=l268 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -240 0 0 {name=MM3PC l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -240 0 0 {name=l270 lab=VCX}
C {lab_pin.sym} 1620 -240 0 1 {name=l272 lab=VSS}
N 1620 -210 1620 -180 {lab=N3P}
N 1620 -180 1620 -150 {lab=N3P}
C {lab_pin.sym} 1620 -180 0 1 {name=l271 lab=N3P}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -120 0 0 {name=MM3P l=1.25u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -120 0 1 {name=l276 lab=VSS}
N 1620 -90 1620 -60 {lab=S3P}
N 1620 -60 1620 70 {lab=S3P}
C {lab_pin.sym} 1620 -60 0 1 {name=l275 lab=S3P}
C {sg13g2_pr/rppd.sym} 1620 100 0 0 {name=RS3P w=4e-6 l=31e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 130 0 0 {name=l278 lab=VSS}
N 1620 -270 1620 -360 {lab=Z}
N 1620 -360 1880 -360 {lab=Z}
N 1880 -360 2100 -360 {lab=Z}
N 2100 -360 2180 -360 {lab=Z}

T {Z source and cascode bias} 1820 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -560 0 0 {name=MZ l=2u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -590 0 1 {name=l285 lab=AVDD}
C {lab_pin.sym} 1840 -560 0 0 {name=l286 lab=VBP}
C {lab_pin.sym} 1880 -560 0 1 {name=l288 lab=AVDD}
N 1880 -530 1880 -500 {lab=SZ}
N 1880 -500 1880 -470 {lab=SZ}
C {lab_pin.sym} 1880 -500 0 1 {name=l287 lab=SZ}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -440 0 0 {name=MZC l=1u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -440 0 0 {name=l290 lab=VCP}
C {lab_pin.sym} 1880 -440 0 1 {name=l292 lab=SZ}
N 1880 -410 1880 -360 {lab=Z}

C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -560 0 0 {name=MB l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -590 0 1 {name=l293 lab=AVDD}
C {lab_pin.sym} 2780 -560 0 0 {name=l294 lab=VBP}
C {lab_pin.sym} 2820 -560 0 1 {name=l296 lab=AVDD}
N 2820 -530 2820 -500 {lab=SB}
N 2820 -500 2820 -470 {lab=SB}
C {lab_pin.sym} 2820 -500 0 1 {name=l295 lab=SB}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -440 0 0 {name=MBC l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -440 0 0 {name=l298 lab=VCP}
C {lab_pin.sym} 2820 -440 0 1 {name=l300 lab=SB}
N 2820 -410 2820 -360 {lab=VCX}
N 2820 -360 2820 -310 {lab=VCX}
N 2740 -360 2820 -360 {lab=VCX}
N 2740 -360 2740 -280 {lab=VCX}
N 2740 -280 2780 -280 {lab=VCX}
N 2820 -360 3020 -360 {lab=VCX}
N 3020 -360 3180 -360 {lab=VCX}
N 3020 -360 3020 -310 {lab=VCX}
N 3180 -360 3180 -330 {lab=VCX}
C {lab_wire.sym} 2940 -360 0 0 {name=l299 lab=VCX}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -280 0 0 {name=MBD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -280 0 1 {name=l304 lab=VSS}
N 2820 -250 2820 -220 {lab=RB}
N 2820 -220 2820 -190 {lab=RB}
C {lab_pin.sym} 2820 -220 0 1 {name=l303 lab=RB}
C {sg13g2_pr/rppd.sym} 2820 -160 0 0 {name=RB w=2e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2820 -130 0 0 {name=l306 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -280 0 0 {name=MCLB l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -280 0 0 {name=l308 lab=ENHB}
C {lab_pin.sym} 3020 -250 0 1 {name=l309 lab=VSS}
C {lab_pin.sym} 3020 -280 0 1 {name=l310 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3180 -300 0 0 {name=CVX model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3180 -270 0 1 {name=l311 lab=VSS}

T {R1 and R2, five equal rppd units} 2060 -880 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2100 -740 0 0 {name=R2A w=2e-6 l=61.64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2100 -710 2100 -690 {lab=R2AB}
N 2100 -690 2100 -670 {lab=R2AB}
C {lab_pin.sym} 2100 -690 0 0 {name=l108 lab=R2AB}
C {sg13g2_pr/rppd.sym} 2100 -640 0 0 {name=R2B w=2e-6 l=61.64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2100 -610 2100 -590 {lab=R2BC}
N 2100 -590 2100 -570 {lab=R2BC}
C {lab_pin.sym} 2100 -590 0 0 {name=l110 lab=R2BC}
C {sg13g2_pr/rppd.sym} 2100 -540 0 0 {name=R2C w=2e-6 l=61.64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2100 -510 2100 -490 {lab=R2CD}
N 2100 -490 2100 -470 {lab=R2CD}
C {lab_pin.sym} 2100 -490 0 0 {name=l112 lab=R2CD}
C {sg13g2_pr/rppd.sym} 2100 -440 0 0 {name=R2D w=2e-6 l=61.64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2100 -410 2100 -360 {lab=Z}

T {device notes} -800 260 0 0 0.3 0.3 {}
T {M0} -800 300 0 0 0.2 0.2 {}
T {wide for weak inversion, so A stays above the sink at slow with IN at 1.2 V. Isolated p-well tied to A} -700 300 0 0 0.2 0.2 {}
T {MS0} -800 324 0 0 0.2 0.2 {}
T {unit sink, 10 uA} -700 324 0 0 0.2 0.2 {}
T {MI1N} -800 360 0 0 0.2 0.2 {}
T {six PMOS units, 60 uA into XN} -700 360 0 0 0.2 0.2 {}
T {MI1NC} -800 384 0 0 0.2 0.2 {}
T {six cascode units} -700 384 0 0 0.2 0.2 {}
T {MM1N} -800 408 0 0 0.2 0.2 {}
T {follower at 20 uA. Small, because its gate and well capacitance at A and XN set the second pole of the X loop. Well tied to XN} -700 408 0 0 0.2 0.2 {}
T {MI2N} -800 432 0 0 0.2 0.2 {}
T {two sink units set the follower current} -700 432 0 0 0.2 0.2 {}
T {MM2NC} -800 456 0 0 0.2 0.2 {}
T {cascode on VCX, which rises with the degeneration drop} -700 456 0 0 0.2 0.2 {}
T {MM2N} -800 480 0 0 0.2 0.2 {}
T {shunt, 40 uA standing. Moderate inversion over 2 kOhm, so dVT reaches the current at about half its gm/ID} -700 480 0 0 0.2 0.2 {}
T {RS2N} -800 504 0 0 0.2 0.2 {}
T {2 kOhm, 80 mV at 40 uA. Wide, so its own mismatch stays under that of the pair} -700 504 0 0 0.2 0.2 {}
T {MM3NC} -800 528 0 0 0.2 0.2 {}
T {as MM2NC. Sinks the XN copy from XP, where the XP shunt turns it round} -700 528 0 0 0.2 0.2 {}
T {MM3N} -800 552 0 0 0.2 0.2 {}
T {copy of MM2N, placed with it in common centroid} -700 552 0 0 0.2 0.2 {}
T {RS3N} -800 576 0 0 0.2 0.2 {}
T {as RS2N} -700 576 0 0 0.2 0.2 {}
T {CCN} -800 600 0 0 0.2 0.2 {}
T {40 fF Miller capacitor. Its current returns through MM1N, so the copy stays exact} -700 600 0 0 0.2 0.2 {}
T {MCLN} -800 624 0 0 0.2 0.2 {}
T {holds the shunt and its copy off in power-down} -700 624 0 0 0.2 0.2 {}
T {R1} -800 648 0 0 0.2 0.2 {}
T {8.00 kOhm at typical with its heads} -700 648 0 0 0.2 0.2 {}

T {MI1P} 1000 360 0 0 0.2 0.2 {}
T {ten PMOS units, 100 uA: the follower, the XN copy and the XP shunt} 1100 360 0 0 0.2 0.2 {}
T {MI1PC} 1000 384 0 0 0.2 0.2 {}
T {ten cascode units} 1100 384 0 0 0.2 0.2 {}
T {MM1P} 1000 408 0 0 0.2 0.2 {}
T {as MM1N, well tied to XP} 1100 408 0 0 0.2 0.2 {}
T {MI2P} 1000 432 0 0 0.2 0.2 {}
T {as MI2N} 1100 432 0 0 0.2 0.2 {}
T {MM2PC} 1000 456 0 0 0.2 0.2 {}
T {as MM2NC} 1100 456 0 0 0.2 0.2 {}
T {MM2P} 1000 480 0 0 0.2 0.2 {}
T {as MM2N, 35 uA standing. Carries the XP current less the XN copy} 1100 480 0 0 0.2 0.2 {}
T {RS2P} 1000 504 0 0 0.2 0.2 {}
T {as RS2N} 1100 504 0 0 0.2 0.2 {}
T {MM3PC} 1000 528 0 0 0.2 0.2 {}
T {as MM2NC, sinks 40 uA plus the XP shunt's signal from Z} 1100 528 0 0 0.2 0.2 {}
T {MM3P} 1000 552 0 0 0.2 0.2 {}
T {copy of MM2P} 1100 552 0 0 0.2 0.2 {}
T {RS3P} 1000 576 0 0 0.2 0.2 {}
T {as RS2N} 1100 576 0 0 0.2 0.2 {}
T {CCP} 1000 600 0 0 0.2 0.2 {}
T {0.49 pF Miller capacitor, which the Z path in this loop needs for 50 deg at ff and -40 C with the well junctions. Its current returns through MM1P} 1100 600 0 0 0.2 0.2 {}
T {MCLPD} 1000 624 0 0 0.2 0.2 {}
T {as MCLN} 1100 624 0 0 0.2 0.2 {}
T {R2A} 1000 648 0 0 0.2 0.2 {}
T {R2 is four units of R1 in series} 1100 648 0 0 0.2 0.2 {}

T {MZ} 2400 360 0 0 0.2 0.2 {}
T {three PMOS units, 30 uA. MM3P sinks 35 uA at rest, so 5 uA runs from XP through R2 and holds Z 0.16 V below XP, which keeps the buffer out of AVDD at slow} 2500 360 0 0 0.2 0.2 {}
T {MZC} 2400 384 0 0 0.2 0.2 {}
T {three cascode units, so Z sees no output conductance beside R2} 2500 384 0 0 0.2 0.2 {}
T {MB} 2400 408 0 0 0.2 0.2 {}
T {one PMOS unit, 10 uA} 2500 408 0 0 0.2 0.2 {}
T {MBC} 2400 432 0 0 0.2 0.2 {}
T {one cascode unit} 2500 432 0 0 0.2 0.2 {}
T {MBD} 2400 456 0 0 0.2 0.2 {}
T {narrow diode, one cascode VGS plus the shunts' VDSAT} 2500 456 0 0 0.2 0.2 {}
T {RB} 2400 480 0 0 0.2 0.2 {}
T {four times RS2N at a quarter of its current, so VCX follows the degeneration drop over process} 2500 480 0 0 0.2 0.2 {}
T {MCLB} 2400 504 0 0 0.2 0.2 {}
T {holds VCX low in power-down} 2500 504 0 0 0.2 0.2 {}
T {CVX} 2400 528 0 0 0.2 0.2 {}
T {0.6 pF, holds the four cascode gates still, because VCX comes from a 10 uA diode} 2500 528 0 0 0.2 0.2 {}
