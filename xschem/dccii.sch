v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dccii.sch    DCCII with mixed translinear loop, R1 and R2} -400 -760 0 0 0.4 0.4 {}
T {An NMOS follower and a PMOS super source follower form the mixed translinear loop from IN to each X terminal.
The shunt device of each follower carries the X current. The XN copy sinks from XP, so the XP shunt carries iXP - iXN, and its copy goes to Z.
MZ carries most of the standing current of that copy into Z.} -400 -720 0 0 0.25 0.25 {}
C {iopin.sym} -400 -620 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -590 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=IN}
C {iopin.sym} -400 -530 0 0 {name=p4 lab=XN}
C {iopin.sym} -400 -500 0 0 {name=p5 lab=XP}
C {iopin.sym} -400 -470 0 0 {name=p6 lab=CAP}
C {iopin.sym} -400 -440 0 0 {name=p7 lab=Z}
C {ipin.sym} -400 -410 0 0 {name=p8 lab=VBN}
C {ipin.sym} -400 -350 0 0 {name=p10 lab=VBP}
C {ipin.sym} -400 -320 0 0 {name=p11 lab=VCP}
C {ipin.sym} -400 -290 0 0 {name=p12 lab=ENH}
C {ipin.sym} -400 -260 0 0 {name=p13 lab=ENHB}

T {input follower} -200 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -500 0 0 {name=M0 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -530 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} -120 -500 0 0 {name=l2 lab=IN}
C {lab_pin.sym} -80 -470 0 1 {name=l3 lab=A}
C {lab_pin.sym} -80 -500 0 1 {name=l4 lab=A}
T {wide for weak inversion, so A stays above the sink at slow with IN at 1.2 V. Isolated p-well tied to A} -60 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -380 0 0 {name=MS0 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -410 0 1 {name=l5 lab=A}
C {lab_pin.sym} -120 -380 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} -80 -350 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -80 -380 0 1 {name=l8 lab=VSS}
T {unit sink, 10 uA} -60 -400 0 0 0.2 0.2 {}


T {XN stage} 400 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -560 0 0 {name=MI1N l=2u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -590 0 1 {name=l201 lab=AVDD}
C {lab_pin.sym} 480 -560 0 0 {name=l202 lab=VBP}
C {lab_pin.sym} 520 -530 0 1 {name=l203 lab=SN1}
C {lab_pin.sym} 520 -560 0 1 {name=l204 lab=AVDD}
T {six PMOS units, 60 uA into XN} 540 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -460 0 0 {name=MI1NC l=1u w=48u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -490 0 1 {name=l205 lab=SN1}
C {lab_pin.sym} 480 -460 0 0 {name=l206 lab=VCP}
C {lab_pin.sym} 520 -430 0 1 {name=l207 lab=XN}
C {lab_pin.sym} 520 -460 0 1 {name=l208 lab=SN1}
T {six cascode units} 540 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -360 0 0 {name=MM1N l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -390 0 1 {name=l209 lab=XN}
C {lab_pin.sym} 480 -360 0 0 {name=l210 lab=A}
C {lab_pin.sym} 520 -330 0 1 {name=l211 lab=DN}
C {lab_pin.sym} 520 -360 0 1 {name=l212 lab=XN}
T {follower at 20 uA. Small, because its gate and well capacitance at A and XN set the second pole of the X loop. Well tied to XN} 540 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -260 0 0 {name=MI2N l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -290 0 1 {name=l213 lab=DN}
C {lab_pin.sym} 480 -260 0 0 {name=l214 lab=VBN}
C {lab_pin.sym} 520 -230 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 520 -260 0 1 {name=l216 lab=VSS}
T {two sink units set the follower current} 540 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -160 0 0 {name=MM2NC l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -190 0 1 {name=l217 lab=XN}
C {lab_pin.sym} 480 -160 0 0 {name=l218 lab=VCX}
C {lab_pin.sym} 520 -130 0 1 {name=l219 lab=N2N}
C {lab_pin.sym} 520 -160 0 1 {name=l220 lab=VSS}
T {cascode on VCX, which rises with the degeneration drop} 540 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -60 0 0 {name=MM2N l=1.25u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -90 0 1 {name=l221 lab=N2N}
C {lab_pin.sym} 480 -60 0 0 {name=l222 lab=DN}
C {lab_pin.sym} 520 -30 0 1 {name=l223 lab=S2N}
C {lab_pin.sym} 520 -60 0 1 {name=l224 lab=VSS}
T {shunt, 40 uA standing. Moderate inversion over 2 kOhm, so dVT reaches the current at about half its gm/ID} 540 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 60 0 0 {name=RS2N w=4e-6 l=31e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 30 0 1 {name=l225 lab=S2N}
C {lab_pin.sym} 500 90 0 1 {name=l226 lab=VSS}
T {2 kOhm, 80 mV at 40 uA. Wide, so its own mismatch stays under that of the pair} 530 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -160 0 0 {name=MM3NC l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -190 0 1 {name=l227 lab=XP}
C {lab_pin.sym} 780 -160 0 0 {name=l228 lab=VCX}
C {lab_pin.sym} 820 -130 0 1 {name=l229 lab=N3N}
C {lab_pin.sym} 820 -160 0 1 {name=l230 lab=VSS}
T {as MM2NC. Sinks the XN copy from XP, where the XP shunt turns it round} 840 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -60 0 0 {name=MM3N l=1.25u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -90 0 1 {name=l231 lab=N3N}
C {lab_pin.sym} 780 -60 0 0 {name=l232 lab=DN}
C {lab_pin.sym} 820 -30 0 1 {name=l233 lab=S3N}
C {lab_pin.sym} 820 -60 0 1 {name=l234 lab=VSS}
T {copy of MM2N, placed with it in common centroid} 840 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 60 0 0 {name=RS3N w=4e-6 l=31e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 30 0 1 {name=l235 lab=S3N}
C {lab_pin.sym} 800 90 0 1 {name=l236 lab=VSS}
T {as RS2N} 830 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -360 0 0 {name=CCN model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -390 0 1 {name=l237 lab=DN}
C {lab_pin.sym} 800 -330 0 1 {name=l238 lab=XN}
T {40 fF Miller capacitor. Its current returns through MM1N, so the copy stays exact} 830 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -260 0 0 {name=MCLN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -290 0 1 {name=l239 lab=DN}
C {lab_pin.sym} 780 -260 0 0 {name=l240 lab=ENHB}
C {lab_pin.sym} 820 -230 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 820 -260 0 1 {name=l242 lab=VSS}
T {holds the shunt and its copy off in power-down} 840 -280 0 0 0.2 0.2 {}

T {XP stage} 400 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 160 0 0 {name=MI1P l=2u w=80u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l243 lab=AVDD}
C {lab_pin.sym} 480 160 0 0 {name=l244 lab=VBP}
C {lab_pin.sym} 520 190 0 1 {name=l245 lab=SP1}
C {lab_pin.sym} 520 160 0 1 {name=l246 lab=AVDD}
T {ten PMOS units, 100 uA: the follower, the XN copy and the XP shunt} 540 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 260 0 0 {name=MI1PC l=1u w=80u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 230 0 1 {name=l247 lab=SP1}
C {lab_pin.sym} 480 260 0 0 {name=l248 lab=VCP}
C {lab_pin.sym} 520 290 0 1 {name=l249 lab=XP}
C {lab_pin.sym} 520 260 0 1 {name=l250 lab=SP1}
T {ten cascode units} 540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 360 0 0 {name=MM1P l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 330 0 1 {name=l251 lab=XP}
C {lab_pin.sym} 480 360 0 0 {name=l252 lab=A}
C {lab_pin.sym} 520 390 0 1 {name=l253 lab=DP}
C {lab_pin.sym} 520 360 0 1 {name=l254 lab=XP}
T {as MM1N, well tied to XP} 540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 460 0 0 {name=MI2P l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 430 0 1 {name=l255 lab=DP}
C {lab_pin.sym} 480 460 0 0 {name=l256 lab=VBN}
C {lab_pin.sym} 520 490 0 1 {name=l257 lab=VSS}
C {lab_pin.sym} 520 460 0 1 {name=l258 lab=VSS}
T {as MI2N} 540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 560 0 0 {name=MM2PC l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 530 0 1 {name=l259 lab=XP}
C {lab_pin.sym} 480 560 0 0 {name=l260 lab=VCX}
C {lab_pin.sym} 520 590 0 1 {name=l261 lab=N2P}
C {lab_pin.sym} 520 560 0 1 {name=l262 lab=VSS}
T {as MM2NC} 540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 660 0 0 {name=MM2P l=1.25u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l263 lab=N2P}
C {lab_pin.sym} 480 660 0 0 {name=l264 lab=DP}
C {lab_pin.sym} 520 690 0 1 {name=l265 lab=S2P}
C {lab_pin.sym} 520 660 0 1 {name=l266 lab=VSS}
T {as MM2N, 35 uA standing. Carries the XP current less the XN copy} 540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 780 0 0 {name=RS2P w=4e-6 l=31e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 750 0 1 {name=l267 lab=S2P}
C {lab_pin.sym} 500 810 0 1 {name=l268 lab=VSS}
T {as RS2N} 530 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 560 0 0 {name=MM3PC l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l269 lab=Z}
C {lab_pin.sym} 780 560 0 0 {name=l270 lab=VCX}
C {lab_pin.sym} 820 590 0 1 {name=l271 lab=N3P}
C {lab_pin.sym} 820 560 0 1 {name=l272 lab=VSS}
T {as MM2NC, sinks 40 uA plus the XP shunt's signal from Z} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 660 0 0 {name=MM3P l=1.25u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l273 lab=N3P}
C {lab_pin.sym} 780 660 0 0 {name=l274 lab=DP}
C {lab_pin.sym} 820 690 0 1 {name=l275 lab=S3P}
C {lab_pin.sym} 820 660 0 1 {name=l276 lab=VSS}
T {copy of MM2P} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 780 0 0 {name=RS3P w=4e-6 l=31e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 750 0 1 {name=l277 lab=S3P}
C {lab_pin.sym} 800 810 0 1 {name=l278 lab=VSS}
T {as RS2N} 830 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 360 0 0 {name=CCP model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 330 0 1 {name=l279 lab=DP}
C {lab_pin.sym} 800 390 0 1 {name=l280 lab=XP}
T {300 fF Miller capacitor, which the Z path in this loop needs for 50 deg. Its current returns through MM1P} 830 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 460 0 0 {name=MCLPD l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 1 {name=l281 lab=DP}
C {lab_pin.sym} 780 460 0 0 {name=l282 lab=ENHB}
C {lab_pin.sym} 820 490 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 820 460 0 1 {name=l284 lab=VSS}
T {as MCLN} 840 440 0 0 0.2 0.2 {}

T {Z source and cascode bias} 1200 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -560 0 0 {name=MZ l=2u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -590 0 1 {name=l285 lab=AVDD}
C {lab_pin.sym} 1280 -560 0 0 {name=l286 lab=VBP}
C {lab_pin.sym} 1320 -530 0 1 {name=l287 lab=SZ}
C {lab_pin.sym} 1320 -560 0 1 {name=l288 lab=AVDD}
T {three PMOS units, 30 uA. MM3P sinks 35 uA at rest, so 5 uA runs from XP through R2 and holds Z 0.16 V below XP, which keeps the buffer out of AVDD at slow} 1340 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -460 0 0 {name=MZC l=1u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -490 0 1 {name=l289 lab=SZ}
C {lab_pin.sym} 1280 -460 0 0 {name=l290 lab=VCP}
C {lab_pin.sym} 1320 -430 0 1 {name=l291 lab=Z}
C {lab_pin.sym} 1320 -460 0 1 {name=l292 lab=SZ}
T {three cascode units, so Z sees no output conductance beside R2} 1340 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -560 0 0 {name=MB l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -590 0 1 {name=l293 lab=AVDD}
C {lab_pin.sym} 1580 -560 0 0 {name=l294 lab=VBP}
C {lab_pin.sym} 1620 -530 0 1 {name=l295 lab=SB}
C {lab_pin.sym} 1620 -560 0 1 {name=l296 lab=AVDD}
T {one PMOS unit, 10 uA} 1640 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -460 0 0 {name=MBC l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -490 0 1 {name=l297 lab=SB}
C {lab_pin.sym} 1580 -460 0 0 {name=l298 lab=VCP}
C {lab_pin.sym} 1620 -430 0 1 {name=l299 lab=VCX}
C {lab_pin.sym} 1620 -460 0 1 {name=l300 lab=SB}
T {one cascode unit} 1640 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -360 0 0 {name=MBD l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -390 0 1 {name=l301 lab=VCX}
C {lab_pin.sym} 1580 -360 0 0 {name=l302 lab=VCX}
C {lab_pin.sym} 1620 -330 0 1 {name=l303 lab=RB}
C {lab_pin.sym} 1620 -360 0 1 {name=l304 lab=VSS}
T {narrow diode, one cascode VGS plus the shunts' VDSAT} 1640 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -240 0 0 {name=RB w=2e-6 l=62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -270 0 1 {name=l305 lab=RB}
C {lab_pin.sym} 1600 -210 0 1 {name=l306 lab=VSS}
T {four times RS2N at a quarter of its current, so VCX follows the degeneration drop over process} 1630 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -360 0 0 {name=MCLB l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -390 0 1 {name=l307 lab=VCX}
C {lab_pin.sym} 1280 -360 0 0 {name=l308 lab=ENHB}
C {lab_pin.sym} 1320 -330 0 1 {name=l309 lab=VSS}
C {lab_pin.sym} 1320 -360 0 1 {name=l310 lab=VSS}
T {holds VCX low in power-down} 1340 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -120 0 0 {name=CVX model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -150 0 1 {name=l301 lab=VCX}
C {lab_pin.sym} 1600 -90 0 1 {name=l302 lab=VSS}
T {0.6 pF, holds the four cascode gates still, because VCX comes from a 10 uA diode} 1630 -130 0 0 0.2 0.2 {}

T {R1 and R2, five equal rppd units} 1200 100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1300 200 0 0 {name=R1 w=2e-6 l=61.64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 170 0 1 {name=l105 lab=XN}
C {lab_pin.sym} 1300 230 0 1 {name=l106 lab=CAP}
T {8.00 kOhm at typical with its heads} 1330 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=R2A w=2e-6 l=61.64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 1 {name=l107 lab=XP}
C {lab_pin.sym} 1600 230 0 1 {name=l108 lab=R2AB}
T {R2 is four units of R1 in series} 1630 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 320 0 0 {name=R2B w=2e-6 l=61.64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 290 0 1 {name=l109 lab=R2AB}
C {lab_pin.sym} 1600 350 0 1 {name=l110 lab=R2BC}
C {sg13g2_pr/rppd.sym} 1600 440 0 0 {name=R2C w=2e-6 l=61.64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 410 0 1 {name=l111 lab=R2BC}
C {lab_pin.sym} 1600 470 0 1 {name=l112 lab=R2CD}
C {sg13g2_pr/rppd.sym} 1600 560 0 0 {name=R2D w=2e-6 l=61.64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 530 0 1 {name=l113 lab=R2CD}
C {lab_pin.sym} 1600 590 0 1 {name=l114 lab=Z}

