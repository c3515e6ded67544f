v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 0 -10 0 150 {}
L 4 0 -10 120 -10 {}
L 4 120 -10 120 150 {}
L 4 0 150 120 150 {}
B 5 -2.5 -2.5 2.5 2.5 {name=avdd dir=inout}
T {avdd} 5 -6 0 0 0.15 0.15 {}
B 5 -2.5 17.5 2.5 22.5 {name=avss dir=inout}
T {avss} 5 14 0 0 0.15 0.15 {}
B 5 -2.5 37.5 2.5 42.5 {name=clk dir=inout}
T {clk} 5 34 0 0 0.15 0.15 {}
B 5 -2.5 57.5 2.5 62.5 {name=inp dir=inout}
T {inp} 5 54 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=inn dir=inout}
T {inn} 5 74 0 0 0.15 0.15 {}
B 5 -2.5 97.5 2.5 102.5 {name=sb dir=inout}
T {sb} 5 94 0 0 0.15 0.15 {}
B 5 -2.5 117.5 2.5 122.5 {name=rb dir=inout}
T {rb} 5 114 0 0 0.15 0.15 {}
B 5 -2.5 137.5 2.5 142.5 {name=force dir=inout}
T {force} 5 134 0 0 0.15 0.15 {}
T {@symname} 10 -30 0 0 0.2 0.2 {}
T {@name} 10 -45 0 0 0.2 0.2 {}
