v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 0 -10 0 290 {}
L 4 0 -10 120 -10 {}
L 4 120 -10 120 290 {}
L 4 0 290 120 290 {}
B 5 -2.5 -2.5 2.5 2.5 {name=avdd dir=inout}
T {avdd} 5 -6 0 0 0.15 0.15 {}
B 5 -2.5 17.5 2.5 22.5 {name=avss dir=inout}
T {avss} 5 14 0 0 0.15 0.15 {}
B 5 -2.5 37.5 2.5 42.5 {name=outp dir=inout}
T {outp} 5 34 0 0 0.15 0.15 {}
B 5 -2.5 57.5 2.5 62.5 {name=outn dir=inout}
T {outn} 5 54 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=ctrl dir=inout}
T {ctrl} 5 74 0 0 0.15 0.15 {}
B 5 -2.5 97.5 2.5 102.5 {name=vcm dir=inout}
T {vcm} 5 94 0 0 0.15 0.15 {}
B 5 -2.5 117.5 2.5 122.5 {name=vbn dir=inout}
T {vbn} 5 114 0 0 0.15 0.15 {}
B 5 -2.5 137.5 2.5 142.5 {name=p1 dir=inout}
T {p1} 5 134 0 0 0.15 0.15 {}
B 5 -2.5 157.5 2.5 162.5 {name=p1b dir=inout}
T {p1b} 5 154 0 0 0.15 0.15 {}
B 5 -2.5 177.5 2.5 182.5 {name=p2 dir=inout}
T {p2} 5 174 0 0 0.15 0.15 {}
B 5 -2.5 197.5 2.5 202.5 {name=p2b dir=inout}
T {p2b} 5 194 0 0 0.15 0.15 {}
B 5 -2.5 217.5 2.5 222.5 {name=p1d dir=inout}
T {p1d} 5 214 0 0 0.15 0.15 {}
B 5 -2.5 237.5 2.5 242.5 {name=p1db dir=inout}
T {p1db} 5 234 0 0 0.15 0.15 {}
B 5 -2.5 257.5 2.5 262.5 {name=p2d dir=inout}
T {p2d} 5 254 0 0 0.15 0.15 {}
B 5 -2.5 277.5 2.5 282.5 {name=p2db dir=inout}
T {p2db} 5 274 0 0 0.15 0.15 {}
T {@symname} 10 -30 0 0 0.2 0.2 {}
T {@name} 10 -45 0 0 0.2 0.2 {}
