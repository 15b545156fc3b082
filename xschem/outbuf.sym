v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -60 -100 -60 {}
L 4 100 -60 120 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=AVDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=Z dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=OUT dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VBN dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=VCN dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=VBP dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=VCP dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=RELH dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=RELHB dir=in}
T {AVDD} -4 -96 0 1 0.2 0.2 {}
T {VSS} -4 84 0 1 0.2 0.2 {}
T {Z} -94 -66 0 0 0.2 0.2 {}
T {OUT} 94 -66 0 1 0.2 0.2 {}
T {VBN} -94 -26 0 0 0.2 0.2 {}
T {VCN} -94 -6 0 0 0.2 0.2 {}
T {VBP} -94 14 0 0 0.2 0.2 {}
T {VCP} -94 34 0 0 0.2 0.2 {}
T {RELH} -94 54 0 0 0.2 0.2 {}
T {RELHB} -94 74 0 0 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.3 0.3 {}
T {@name} 105 -120 0 0 0.2 0.2 {}
