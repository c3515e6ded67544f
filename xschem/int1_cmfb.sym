v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -2.5 -77.5 2.5 {name=outp dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=outn dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vcm dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=vref dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=p1 dir=inout}
B 5 -82.5 97.5 -77.5 102.5 {name=p1b dir=inout}
B 5 -82.5 117.5 -77.5 122.5 {name=p2 dir=inout}
B 5 -82.5 137.5 -77.5 142.5 {name=p2b dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=cmc dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=avdd dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=avss dir=inout}
B 4 -60 -20 60 160 {}
T {@symname} -50 165 0 0 0.2 0.2 {}
T {@name} -50 -35 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {outp} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {outn} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {vcm} -55 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
T {vref} -55 54 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
T {p1} -55 74 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
T {p1b} -55 94 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
T {p2} -55 114 0 0 0.15 0.15 {}
L 4 -80 140 -60 140 {}
T {p2b} -55 134 0 0 0.15 0.15 {}
L 4 80 0 60 0 {}
T {cmc} 55 -6 0 1 0.15 0.15 {}
L 4 80 20 60 20 {}
T {avdd} 55 14 0 1 0.15 0.15 {}
L 4 80 40 60 40 {}
T {avss} 55 34 0 1 0.15 0.15 {}
