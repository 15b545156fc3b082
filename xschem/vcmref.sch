v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vcmref.sch    mid-supply reference for VCM} -400 -480 0 0 0.4 0.4 {}
T {Two replica diodes sit at the foot of an equal rhigh string, so the tap is AVDD/2 plus one VGS and the follower removes it again.
MS mirrors MD1 by two, which holds the follower at the diodes' current density for any string current.
The diodes and the follower sit in isolated p-wells tied to their sources (B to S). VBN and VCN are not used inside.} -400 -440 0 0 0.25 0.25 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=ENHB}
C {ipin.sym} -400 -270 0 0 {name=p4 lab=VBN}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=VCN}
C {opin.sym} -400 -210 0 0 {name=p6 lab=VCM}

T {string} -200 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -60 0 0 {name=MSW l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -90 0 1 {name=l1 lab=AVDD}
C {lab_pin.sym} -120 -60 0 0 {name=l2 lab=ENHB}
C {lab_pin.sym} -80 -30 0 1 {name=l3 lab=NTOP}
C {lab_pin.sym} -80 -60 0 1 {name=l4 lab=AVDD}
T {string switch, 3 mV drop at tt} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -100 60 0 0 {name=RT w=0.5e-6 l=64e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 30 0 1 {name=l5 lab=NTOP}
C {lab_pin.sym} -100 90 0 1 {name=l6 lab=TAP}
T {upper half, about 210 kOhm, 4.4 uA at tt} -70 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -100 180 0 0 {name=RB w=0.5e-6 l=64e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 150 0 1 {name=l7 lab=TAP}
C {lab_pin.sym} -100 210 0 1 {name=l8 lab=D2}
T {lower half, equal to the upper} -70 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 300 0 0 {name=MD2 l=2u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 270 0 1 {name=l9 lab=D2}
C {lab_pin.sym} -120 300 0 0 {name=l10 lab=D2}
C {lab_pin.sym} -80 330 0 1 {name=l11 lab=D1}
C {lab_pin.sym} -80 300 0 1 {name=l12 lab=D1}
T {replica diode, half of MF at half its current} -60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 420 0 0 {name=MD1 l=2u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 390 0 1 {name=l13 lab=D1}
C {lab_pin.sym} -120 420 0 0 {name=l14 lab=D1}
C {lab_pin.sym} -80 450 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -80 420 0 1 {name=l16 lab=VSS}
T {as MD2, and the reference of MS} -60 410 0 0 0.2 0.2 {}

T {follower} 300 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -60 0 0 {name=MF l=2u w=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} 380 -60 0 0 {name=l18 lab=TAP}
C {lab_pin.sym} 420 -30 0 1 {name=l19 lab=VCM}
C {lab_pin.sym} 420 -60 0 1 {name=l20 lab=VCM}
T {11 kOhm out at tt, wider overshoots at wake-up} 440 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=MS l=2u w=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l21 lab=VCM}
C {lab_pin.sym} 380 60 0 0 {name=l22 lab=D1}
C {lab_pin.sym} 420 90 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 60 0 1 {name=l24 lab=VSS}
T {sink, twice MD1, 9.1 uA at tt} 440 40 0 0 0.2 0.2 {}

T {decoupling} 700 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 -60 0 0 {name=CD model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -90 0 1 {name=l29 lab=VCM}
C {lab_pin.sym} 800 -30 0 1 {name=l30 lab=VSS}
T {2 pF, 20 ns with the follower, keeps wake-up short} 830 -70 0 0 0.2 0.2 {}

T {wire estimates} 700 100 0 0 0.3 0.3 {}
C {capa.sym} 800 180 0 0 {name=CW1 value=20f}
C {lab_pin.sym} 800 150 0 1 {name=l31 lab=VCM}
C {lab_pin.sym} 800 210 0 1 {name=l32 lab=VSS}
C {capa.sym} 900 180 0 0 {name=CW2 value=5f}
C {lab_pin.sym} 900 150 0 1 {name=l33 lab=TAP}
C {lab_pin.sym} 900 210 0 1 {name=l34 lab=VSS}
