v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 0 -10 0 130 {}
L 4 0 -10 120 -10 {}
L 4 120 -10 120 130 {}
L 4 0 130 120 130 {}
B 5 -2.5 -2.5 2.5 2.5 {name=s dir=inout}
T {s} 5 -6 0 0 0.15 0.15 {}
B 5 -2.5 17.5 2.5 22.5 {name=r dir=inout}
T {r} 5 14 0 0 0.15 0.15 {}
B 5 -2.5 37.5 2.5 42.5 {name=rst dir=inout}
T {rst} 5 34 0 0 0.15 0.15 {}
B 5 -2.5 57.5 2.5 62.5 {name=v dir=inout}
T {v} 5 54 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=vb dir=inout}
T {vb} 5 74 0 0 0.15 0.15 {}
B 5 -2.5 97.5 2.5 102.5 {name=avdd dir=inout}
T {avdd} 5 94 0 0 0.15 0.15 {}
B 5 -2.5 117.5 2.5 122.5 {name=avss dir=inout}
T {avss} 5 114 0 0 0.15 0.15 {}
T {@symname} 10 -30 0 0 0.2 0.2 {}
T {@name} 10 -45 0 0 0.2 0.2 {}
