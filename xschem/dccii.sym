v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -120 -80 -100 -80 {}
L 4 100 -80 120 -80 {}
L 4 100 -40 120 -40 {}
L 4 100 -60 120 -60 {}
L 4 100 0 120 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 -120 100 -100 100 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=AVDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=IN dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=XN dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=XP dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=CAP dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=Z dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=VBN dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=VBP dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=VCP dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=ENH dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=ENHB dir=in}
T {AVDD} -4 -116 0 1 0.2 0.2 {}
T {VSS} -4 104 0 1 0.2 0.2 {}
T {IN} -94 -86 0 0 0.2 0.2 {}
T {XN} 94 -86 0 1 0.2 0.2 {}
T {CAP} 94 -66 0 1 0.2 0.2 {}
T {XP} 94 -46 0 1 0.2 0.2 {}
T {Z} 94 -6 0 1 0.2 0.2 {}
T {VBN} -94 14 0 0 0.2 0.2 {}
T {VBP} -94 34 0 0 0.2 0.2 {}
T {VCP} -94 54 0 0 0.2 0.2 {}
T {ENH} -94 74 0 0 0.2 0.2 {}
T {ENHB} -94 94 0 0 0.2 0.2 {}
T {@symname} -30 -40 0 0 0.3 0.3 {}
T {@name} 105 -140 0 0 0.2 0.2 {}
