v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=AVDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=IREF dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=ENH dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=ENHB dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=VBN dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=VCN dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=VBP dir=out}
B 5 117.5 17.5 122.5 22.5 {name=VCP dir=out}
T {AVDD} -4 -76 0 1 0.2 0.2 {}
T {VSS} -4 64 0 1 0.2 0.2 {}
T {IREF} -94 -46 0 0 0.2 0.2 {}
T {ENH} -94 -6 0 0 0.2 0.2 {}
T {ENHB} -94 14 0 0 0.2 0.2 {}
T {VBN} 94 -46 0 1 0.2 0.2 {}
T {VCN} 94 -26 0 1 0.2 0.2 {}
T {VBP} 94 -6 0 1 0.2 0.2 {}
T {VCP} 94 14 0 1 0.2 0.2 {}
T {@symname} -30 40 0 0 0.3 0.3 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
