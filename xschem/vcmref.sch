v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcmref.sch    mid-supply reference for VCM} -400 -620 0 0 0.4 0.4 {}
T {Two replica diodes sit at the foot of an equal rhigh string, so the tap is AVDD/2 plus one VGS and the follower removes it again.
MS mirrors MD1 by two, which holds the follower at the diodes' current density for any string current.
The diodes and the follower sit in isolated p-wells tied to their sources (B to S). VBN and VCN are not used inside.} -400 -580 0 0 0.25 0.25 {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -430 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 -300 0 0 {name=p3 lab=ENHB}
C {ipin.sym} -360 -400 0 0 {name=p4 lab=VBN}
C {ipin.sym} -360 -370 0 0 {name=p5 lab=VCN}
C {ipin.sym} -360 -340 0 0 {name=p7 lab=RELH}
C {opin.sym} 760 30 0 0 {name=p6 lab=VCM}

T {string} -120 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MSW l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=AVDD}
N -160 -300 -20 -300 {lab=ENHB}
N 20 -270 20 -240 {lab=NTOP}
N 20 -240 20 -210 {lab=NTOP}
C {lab_pin.sym} 20 -240 0 1 {name=l3 lab=NTOP}
C {sg13g2_pr/rhigh.sym} 20 -180 0 1 {name=RT w=0.5e-6 l=64e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 20 -150 20 -120 {lab=TAP}
N 20 -120 20 -90 {lab=TAP}
N 20 -120 160 -120 {lab=TAP}
C {lab_wire.sym} 90 -120 0 0 {name=l5 lab=TAP}
C {sg13g2_pr/rhigh.sym} 20 -60 0 1 {name=RB w=0.5e-6 l=64e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 20 -30 20 0 {lab=D2}
N 20 0 20 30 {lab=D2}
N -60 0 20 0 {lab=D2}
N -60 0 -60 60 {lab=D2}
N -60 60 -20 60 {lab=D2}
C {lab_pin.sym} -60 0 0 0 {name=l7 lab=D2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MD2 l=2u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 1 {name=l12 lab=D1}
N 20 90 20 120 {lab=D1}
N 20 120 20 150 {lab=D1}
N -60 120 20 120 {lab=D1}
N -60 120 -60 180 {lab=D1}
N -60 180 -20 180 {lab=D1}
N 20 120 240 120 {lab=D1}
N 240 120 240 180 {lab=D1}
N 240 180 300 180 {lab=D1}
C {lab_pin.sym} -60 120 0 0 {name=l13 lab=D1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 180 0 0 {name=MD1 l=2u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 180 0 1 {name=l16 lab=VSS}

T {follower} 260 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -120 0 0 {name=MF l=2u w=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -120 0 0 {name=l40 lab=TAPF}
C {lab_pin.sym} 340 -150 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} 340 -120 0 1 {name=l20 lab=VCM}
N 340 -90 340 30 {lab=VCM}
N 340 30 340 150 {lab=VCM}
N 340 30 480 30 {lab=VCM}
N 480 30 600 30 {lab=VCM}
N 600 30 760 30 {lab=VCM}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 180 0 0 {name=MS l=2u w=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 210 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 340 180 0 1 {name=l24 lab=VSS}

T {decoupling} 440 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 480 60 0 0 {name=CD model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 90 0 0 {name=l30 lab=VSS}


T {device notes} -400 300 0 0 0.3 0.3 {}
T {MSW} -400 340 0 0 0.2 0.2 {}
T {string switch, 3 mV drop at tt} -300 340 0 0 0.2 0.2 {}
T {RT} -400 364 0 0 0.2 0.2 {}
T {upper half, about 210 kOhm, 4.4 uA at tt} -300 364 0 0 0.2 0.2 {}
T {RB} -400 388 0 0 0.2 0.2 {}
T {lower half, equal to the upper} -300 388 0 0 0.2 0.2 {}
T {MD2} -400 412 0 0 0.2 0.2 {}
T {replica diode, half of MF at half its current} -300 412 0 0 0.2 0.2 {}
T {MD1} -400 436 0 0 0.2 0.2 {}
T {as MD2, and the reference of MS} -300 436 0 0 0.2 0.2 {}
T {MF} -400 460 0 0 0.2 0.2 {}
T {11 kOhm out at tt, wider overshoots at wake-up} -300 460 0 0 0.2 0.2 {}
T {MS} -400 484 0 0 0.2 0.2 {}
T {sink, twice MD1, 9.1 uA at tt} -300 484 0 0 0.2 0.2 {}
T {CD} -400 508 0 0 0.2 0.2 {}
T {2 pF, 20 ns with the follower, keeps wake-up short} -300 508 0 0 0.2 0.2 {}

T {tap filter} 900 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MFS l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l41 lab=RELH}
C {lab_pin.sym} 920 -330 0 1 {name=l42 lab=TAP}
C {lab_pin.sym} 920 -270 0 1 {name=l43 lab=TAPF}
C {lab_pin.sym} 920 -300 0 1 {name=l44 lab=AVDD}
C {sg13g2_pr/rhigh.sym} 1000 -200 0 0 {name=RF0 w=0.5e-6 l=360e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -230 0 0 {name=l50 lab=TAP}
C {lab_pin.sym} 1000 -170 0 0 {name=l51 lab=RF1}
C {sg13g2_pr/rhigh.sym} 1080 -200 0 0 {name=RF1 w=0.5e-6 l=360e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -230 0 0 {name=l52 lab=RF1}
C {lab_pin.sym} 1080 -170 0 0 {name=l53 lab=RF2}
C {sg13g2_pr/rhigh.sym} 1160 -200 0 0 {name=RF2 w=0.5e-6 l=360e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -230 0 0 {name=l54 lab=RF2}
C {lab_pin.sym} 1160 -170 0 0 {name=l55 lab=RF3}
C {sg13g2_pr/rhigh.sym} 1240 -200 0 0 {name=RF3 w=0.5e-6 l=360e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -230 0 0 {name=l56 lab=RF3}
C {lab_pin.sym} 1240 -170 0 0 {name=l57 lab=TAPF}
C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=CF model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=l80 lab=TAPF}
C {lab_pin.sym} 900 -70 0 0 {name=l81 lab=VSS}
T {MFS} -400 532 0 0 0.2 0.2 {}
T {shorts the filter until release, so the tap settles through the string alone} -300 532 0 0 0.2 0.2 {}
T {RF0 to RF3} -400 556 0 0 0.2 0.2 {}
T {3.9 MOhm, 35 times the tap's 110 kOhm, in four units so that their own capacitance settles by release} -300 556 0 0 0.2 0.2 {}
T {CF} -400 580 0 0 0.2 0.2 {}
T {0.6 pF, 17 nV/rtHz of RF at 1 MHz, and the tap within 1 mV at release at slow} -300 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=MCLF l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -100 0 0 {name=l82 lab=ENHB}
C {lab_pin.sym} 1120 -130 0 1 {name=l83 lab=TAPF}
C {lab_pin.sym} 1120 -100 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 1120 -70 0 1 {name=l85 lab=VSS}
T {MCLF} -400 604 0 0 0.2 0.2 {}
T {empties CF in power-down, so that MF does not keep charging VCM from AVDD for microseconds} -300 604 0 0 0.2 0.2 {}
