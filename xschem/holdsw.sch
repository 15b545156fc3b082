v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {holdsw.sch    hold switch of the capacitor node} -400 -400 0 0 0.4 0.4 {}
T {Both gates come from the true and complement outputs of one level shifter, so the two charge injections cancel.
In power-down each device sees about 1.6 V of reverse gate drive.} -400 -360 0 0 0.25 0.25 {}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -230 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -100 0 1 {name=p3 lab=CAP}
C {iopin.sym} 560 100 0 0 {name=p4 lab=CNODE}
C {ipin.sym} -200 0 0 0 {name=p5 lab=ONH}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=ONHB}

N -200 -100 -120 -100 {lab=CAP}
N -120 -100 20 -100 {lab=CAP}
N 20 -100 320 -100 {lab=CAP}
N 20 -100 20 -30 {lab=CAP}
N 320 -100 320 -30 {lab=CAP}
N 20 30 20 100 {lab=CNODE}
N 20 100 320 100 {lab=CNODE}
N 320 30 320 100 {lab=CNODE}
N 320 100 440 100 {lab=CNODE}
N 440 100 560 100 {lab=CNODE}
N -200 0 -20 0 {lab=ONH}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP l=0.45u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ONHB}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=AVDD}

T {device notes} -400 240 0 0 0.3 0.3 {}
T {MN} -400 280 0 0 0.2 0.2 {}
T {minimum L, 20u for about 150 Ohm with the PMOS at mid-supply. Its resistance sets the ripple at 4 MHz, its junctions the lag at code 0} -300 280 0 0 0.2 0.2 {}
T {MP} -400 304 0 0 0.2 0.2 {}
T {twice the NMOS width for its lower mobility, cancels its charge} -300 304 0 0 0.2 0.2 {}
