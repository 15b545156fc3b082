v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 100 -20 120 -20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=AVDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ENHB dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=VBN dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=VCN dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=RELH dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=VCM dir=out}
T {AVDD} -4 -56 0 1 0.2 0.2 {}
T {VSS} -4 44 0 1 0.2 0.2 {}
T {ENHB} -94 -26 0 0 0.2 0.2 {}
T {VBN} -94 -6 0 0 0.2 0.2 {}
T {VCN} -94 14 0 0 0.2 0.2 {}
T {RELH} -94 34 0 0 0.2 0.2 {}
T {VCM} 94 -26 0 1 0.2 0.2 {}
T {@symname} 10 10 0 0 0.3 0.3 {}
T {@name} 105 -80 0 0 0.2 0.2 {}
