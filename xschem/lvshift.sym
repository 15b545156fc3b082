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
L 4 40 -80 40 -60 {}
L 4 -40 -80 -40 -60 {}
L 4 0 60 0 80 {}
L 4 -120 0 -100 0 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 37.5 -82.5 42.5 -77.5 {name=AVDD dir=inout}
B 5 -42.5 -82.5 -37.5 -77.5 {name=DVDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=IN dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=OUT dir=out}
B 5 117.5 17.5 122.5 22.5 {name=OUTB dir=out}
T {AVDD} 36 -56 0 1 0.2 0.2 {}
T {DVDD} -44 -56 0 0 0.2 0.2 {}
T {VSS} -4 44 0 1 0.2 0.2 {}
T {IN} -94 -6 0 0 0.2 0.2 {}
T {OUT} 94 -26 0 1 0.2 0.2 {}
T {OUTB} 94 14 0 1 0.2 0.2 {}
T {@symname} -40 10 0 0 0.3 0.3 {}
T {@name} 105 -80 0 0 0.2 0.2 {}
