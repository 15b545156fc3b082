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
C {sg13g2_pr/rhigh.sym} 20 -180 0 1 {name=RT0 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -150 0 1 {name=l120 lab=RTM}
N 20 -120 20 -90 {lab=TAP}
N 20 -120 160 -120 {lab=TAP}
C {lab_wire.sym} 90 -120 0 0 {name=l5 lab=TAP}
C {sg13g2_pr/rhigh.sym} 20 -60 0 1 {name=RB0 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l121 lab=RBM}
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
T {RT0, RT1} -400 364 0 0 0.2 0.2 {}
T {upper half, about 210 kOhm in two drawn units, 4.4 uA at tt} -300 364 0 0 0.2 0.2 {}
T {RB0, RB1} -400 388 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=CF model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=l80 lab=TAPF}
C {lab_pin.sym} 900 -70 0 0 {name=l81 lab=VSS}
T {MFS} -400 532 0 0 0.2 0.2 {}
T {shorts the filter until release, so the tap settles through the string alone} -300 532 0 0 0.2 0.2 {}
T {RF0 to RF44} -400 556 0 0 0.2 0.2 {}
T {3.9 MOhm, 35 times the tap's 110 kOhm, in the 32 um units of the drawn serpentine} -300 556 0 0 0.2 0.2 {}
T {CF} -400 580 0 0 0.2 0.2 {}
T {0.6 pF, 17 nV/rtHz of RF at 1 MHz, and the tap within 1 mV at release at slow} -300 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=MCLF l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -100 0 0 {name=l82 lab=ENHB}
C {lab_pin.sym} 1120 -130 0 1 {name=l83 lab=TAPF}
C {lab_pin.sym} 1120 -100 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 1120 -70 0 1 {name=l85 lab=VSS}
T {MCLF} -400 604 0 0 0.2 0.2 {}
T {empties CF in power-down, so that MF does not keep charging VCM from AVDD for microseconds} -300 604 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 -600 0 0 {name=RT1 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -630 0 0 {name=l122 lab=RTM}
C {lab_pin.sym} 100 -570 0 0 {name=l123 lab=TAP}
C {sg13g2_pr/rhigh.sym} 180 -600 0 0 {name=RB1 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 180 -630 0 0 {name=l124 lab=RBM}
C {lab_pin.sym} 180 -570 0 0 {name=l125 lab=D2}
C {sg13g2_pr/rhigh.sym} 1000 -800 0 0 {name=RF0 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -830 0 0 {name=l200 lab=TAP}
C {lab_pin.sym} 1000 -770 0 0 {name=l201 lab=RF1}
C {sg13g2_pr/rhigh.sym} 1080 -800 0 0 {name=RF1 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -830 0 0 {name=l202 lab=RF1}
C {lab_pin.sym} 1080 -770 0 0 {name=l203 lab=RF2}
C {sg13g2_pr/rhigh.sym} 1160 -800 0 0 {name=RF2 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -830 0 0 {name=l204 lab=RF2}
C {lab_pin.sym} 1160 -770 0 0 {name=l205 lab=RF3}
C {sg13g2_pr/rhigh.sym} 1240 -800 0 0 {name=RF3 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -830 0 0 {name=l206 lab=RF3}
C {lab_pin.sym} 1240 -770 0 0 {name=l207 lab=RF4}
C {sg13g2_pr/rhigh.sym} 1320 -800 0 0 {name=RF4 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -830 0 0 {name=l208 lab=RF4}
C {lab_pin.sym} 1320 -770 0 0 {name=l209 lab=RF5}
C {sg13g2_pr/rhigh.sym} 1400 -800 0 0 {name=RF5 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -830 0 0 {name=l210 lab=RF5}
C {lab_pin.sym} 1400 -770 0 0 {name=l211 lab=RF6}
C {sg13g2_pr/rhigh.sym} 1480 -800 0 0 {name=RF6 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -830 0 0 {name=l212 lab=RF6}
C {lab_pin.sym} 1480 -770 0 0 {name=l213 lab=RF7}
C {sg13g2_pr/rhigh.sym} 1560 -800 0 0 {name=RF7 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -830 0 0 {name=l214 lab=RF7}
C {lab_pin.sym} 1560 -770 0 0 {name=l215 lab=RF8}
C {sg13g2_pr/rhigh.sym} 1640 -800 0 0 {name=RF8 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 -830 0 0 {name=l216 lab=RF8}
C {lab_pin.sym} 1640 -770 0 0 {name=l217 lab=RF9}
C {sg13g2_pr/rhigh.sym} 1720 -800 0 0 {name=RF9 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 -830 0 0 {name=l218 lab=RF9}
C {lab_pin.sym} 1720 -770 0 0 {name=l219 lab=RF10}
C {sg13g2_pr/rhigh.sym} 1800 -800 0 0 {name=RF10 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -830 0 0 {name=l220 lab=RF10}
C {lab_pin.sym} 1800 -770 0 0 {name=l221 lab=RF11}
C {sg13g2_pr/rhigh.sym} 1880 -800 0 0 {name=RF11 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 -830 0 0 {name=l222 lab=RF11}
C {lab_pin.sym} 1880 -770 0 0 {name=l223 lab=RF12}
C {sg13g2_pr/rhigh.sym} 1960 -800 0 0 {name=RF12 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 -830 0 0 {name=l224 lab=RF12}
C {lab_pin.sym} 1960 -770 0 0 {name=l225 lab=RF13}
C {sg13g2_pr/rhigh.sym} 2040 -800 0 0 {name=RF13 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 -830 0 0 {name=l226 lab=RF13}
C {lab_pin.sym} 2040 -770 0 0 {name=l227 lab=RF14}
C {sg13g2_pr/rhigh.sym} 2120 -800 0 0 {name=RF14 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 -830 0 0 {name=l228 lab=RF14}
C {lab_pin.sym} 2120 -770 0 0 {name=l229 lab=RF15}
C {sg13g2_pr/rhigh.sym} 1000 -920 0 0 {name=RF15 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -950 0 0 {name=l230 lab=RF15}
C {lab_pin.sym} 1000 -890 0 0 {name=l231 lab=RF16}
C {sg13g2_pr/rhigh.sym} 1080 -920 0 0 {name=RF16 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -950 0 0 {name=l232 lab=RF16}
C {lab_pin.sym} 1080 -890 0 0 {name=l233 lab=RF17}
C {sg13g2_pr/rhigh.sym} 1160 -920 0 0 {name=RF17 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -950 0 0 {name=l234 lab=RF17}
C {lab_pin.sym} 1160 -890 0 0 {name=l235 lab=RF18}
C {sg13g2_pr/rhigh.sym} 1240 -920 0 0 {name=RF18 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -950 0 0 {name=l236 lab=RF18}
C {lab_pin.sym} 1240 -890 0 0 {name=l237 lab=RF19}
C {sg13g2_pr/rhigh.sym} 1320 -920 0 0 {name=RF19 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -950 0 0 {name=l238 lab=RF19}
C {lab_pin.sym} 1320 -890 0 0 {name=l239 lab=RF20}
C {sg13g2_pr/rhigh.sym} 1400 -920 0 0 {name=RF20 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -950 0 0 {name=l240 lab=RF20}
C {lab_pin.sym} 1400 -890 0 0 {name=l241 lab=RF21}
C {sg13g2_pr/rhigh.sym} 1480 -920 0 0 {name=RF21 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -950 0 0 {name=l242 lab=RF21}
C {lab_pin.sym} 1480 -890 0 0 {name=l243 lab=RF22}
C {sg13g2_pr/rhigh.sym} 1560 -920 0 0 {name=RF22 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -950 0 0 {name=l244 lab=RF22}
C {lab_pin.sym} 1560 -890 0 0 {name=l245 lab=RF23}
C {sg13g2_pr/rhigh.sym} 1640 -920 0 0 {name=RF23 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 -950 0 0 {name=l246 lab=RF23}
C {lab_pin.sym} 1640 -890 0 0 {name=l247 lab=RF24}
C {sg13g2_pr/rhigh.sym} 1720 -920 0 0 {name=RF24 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 -950 0 0 {name=l248 lab=RF24}
C {lab_pin.sym} 1720 -890 0 0 {name=l249 lab=RF25}
C {sg13g2_pr/rhigh.sym} 1800 -920 0 0 {name=RF25 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -950 0 0 {name=l250 lab=RF25}
C {lab_pin.sym} 1800 -890 0 0 {name=l251 lab=RF26}
C {sg13g2_pr/rhigh.sym} 1880 -920 0 0 {name=RF26 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 -950 0 0 {name=l252 lab=RF26}
C {lab_pin.sym} 1880 -890 0 0 {name=l253 lab=RF27}
C {sg13g2_pr/rhigh.sym} 1960 -920 0 0 {name=RF27 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 -950 0 0 {name=l254 lab=RF27}
C {lab_pin.sym} 1960 -890 0 0 {name=l255 lab=RF28}
C {sg13g2_pr/rhigh.sym} 2040 -920 0 0 {name=RF28 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 -950 0 0 {name=l256 lab=RF28}
C {lab_pin.sym} 2040 -890 0 0 {name=l257 lab=RF29}
C {sg13g2_pr/rhigh.sym} 2120 -920 0 0 {name=RF29 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 -950 0 0 {name=l258 lab=RF29}
C {lab_pin.sym} 2120 -890 0 0 {name=l259 lab=RF30}
C {sg13g2_pr/rhigh.sym} 1000 -1040 0 0 {name=RF30 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -1070 0 0 {name=l260 lab=RF30}
C {lab_pin.sym} 1000 -1010 0 0 {name=l261 lab=RF31}
C {sg13g2_pr/rhigh.sym} 1080 -1040 0 0 {name=RF31 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -1070 0 0 {name=l262 lab=RF31}
C {lab_pin.sym} 1080 -1010 0 0 {name=l263 lab=RF32}
C {sg13g2_pr/rhigh.sym} 1160 -1040 0 0 {name=RF32 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -1070 0 0 {name=l264 lab=RF32}
C {lab_pin.sym} 1160 -1010 0 0 {name=l265 lab=RF33}
C {sg13g2_pr/rhigh.sym} 1240 -1040 0 0 {name=RF33 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -1070 0 0 {name=l266 lab=RF33}
C {lab_pin.sym} 1240 -1010 0 0 {name=l267 lab=RF34}
C {sg13g2_pr/rhigh.sym} 1320 -1040 0 0 {name=RF34 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -1070 0 0 {name=l268 lab=RF34}
C {lab_pin.sym} 1320 -1010 0 0 {name=l269 lab=RF35}
C {sg13g2_pr/rhigh.sym} 1400 -1040 0 0 {name=RF35 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -1070 0 0 {name=l270 lab=RF35}
C {lab_pin.sym} 1400 -1010 0 0 {name=l271 lab=RF36}
C {sg13g2_pr/rhigh.sym} 1480 -1040 0 0 {name=RF36 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -1070 0 0 {name=l272 lab=RF36}
C {lab_pin.sym} 1480 -1010 0 0 {name=l273 lab=RF37}
C {sg13g2_pr/rhigh.sym} 1560 -1040 0 0 {name=RF37 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -1070 0 0 {name=l274 lab=RF37}
C {lab_pin.sym} 1560 -1010 0 0 {name=l275 lab=RF38}
C {sg13g2_pr/rhigh.sym} 1640 -1040 0 0 {name=RF38 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 -1070 0 0 {name=l276 lab=RF38}
C {lab_pin.sym} 1640 -1010 0 0 {name=l277 lab=RF39}
C {sg13g2_pr/rhigh.sym} 1720 -1040 0 0 {name=RF39 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 -1070 0 0 {name=l278 lab=RF39}
C {lab_pin.sym} 1720 -1010 0 0 {name=l279 lab=RF40}
C {sg13g2_pr/rhigh.sym} 1800 -1040 0 0 {name=RF40 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -1070 0 0 {name=l280 lab=RF40}
C {lab_pin.sym} 1800 -1010 0 0 {name=l281 lab=RF41}
C {sg13g2_pr/rhigh.sym} 1880 -1040 0 0 {name=RF41 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 -1070 0 0 {name=l282 lab=RF41}
C {lab_pin.sym} 1880 -1010 0 0 {name=l283 lab=RF42}
C {sg13g2_pr/rhigh.sym} 1960 -1040 0 0 {name=RF42 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 -1070 0 0 {name=l284 lab=RF42}
C {lab_pin.sym} 1960 -1010 0 0 {name=l285 lab=RF43}
C {sg13g2_pr/rhigh.sym} 2040 -1040 0 0 {name=RF43 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 -1070 0 0 {name=l286 lab=RF43}
C {lab_pin.sym} 2040 -1010 0 0 {name=l287 lab=RF44}
C {sg13g2_pr/rhigh.sym} 2120 -1040 0 0 {name=RF44 w=0.5e-6 l=32e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 -1070 0 0 {name=l288 lab=RF44}
C {lab_pin.sym} 2120 -1010 0 0 {name=l289 lab=TAPF}
